"""Impulse sensitivity functions of the oscillator and the phase-noise estimate built on them.

We follow Hajimiri and Lee's time-variant model ("A general theory of phase noise in
electrical oscillators", IEEE JSSC 1998). Small charges are injected at known phases of
a settled transient, and each one's phase shift is read from the zero crossings some
cycles later against an unperturbed run that carries the same sources at zero value.
Everything built on these figures is an estimate from that model, not a simulation of
phase noise.
"""

import math

import numpy as np

from boctune import bench, budget, measure, spice, waveform
from boctune.leeson import BOLTZMANN, ZERO_CELSIUS
from boctune.waveform import MeasurementError

# Each impulse gets SLOT_CYCLES cycles to itself. Its shift is read over the crossings
# WINDOW cycles after it, once the amplitude it disturbed has relaxed.
SLOT_CYCLES = 9
WINDOW = (5, 8)
# half base of the triangular current pulse
PULSE = 1e-12
HIGHEST_HARMONIC = 7


# plan of the impulses

def slot_times(anchor, period, phases, spacing=SLOT_CYCLES, window=WINDOW, pulse=PULSE):
    """Impulse times for the given phases, one every `spacing` cycles after the rising crossing `anchor`.

    A phase is in rad from the positive peak of the tank voltage, so a rising zero
    crossing sits at -pi/2.
    """
    if not (period > 0 and math.isfinite(anchor)):
        raise MeasurementError(f"period {period} s or anchor {anchor} s is not usable")
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasurementError("phases must be a non-empty list of finite numbers")
    offsets = np.mod(phases + math.pi / 2, 2 * math.pi) / (2 * math.pi)
    times = anchor + period * (spacing * np.arange(phases.size) + offsets)
    if np.any(np.diff(times) - 2 * pulse < window[1] * period):
        raise MeasurementError(f"{spacing} cycles a slot leave no room for a window ending {window[1]} cycles on")
    return times


def pwl_source(name, into, out_of, times, charges, scale, pulse=PULSE):
    """Current source of triangular pulses, each carrying its charge into node `into`.

    The pulse heights are multiplied by the parameter `scale`, so a run with the scale
    at zero keeps every breakpoint of the source.
    """
    if len(times) != len(charges):
        raise MeasurementError(f"{len(times)} impulse times for {len(charges)} charges")
    points = ["0 0"]
    for time, charge in zip(times, charges):
        points += [f"{time - pulse:.6e} 0", f"{time:.6e} {{{scale}*{charge / pulse:.6e}}}", f"{time + pulse:.6e} 0"]
    return f"i{name} {out_of} {into} pwl({' '.join(points)})"


def impulse_deck(circuit, kinds, times, charges, runs, stop, step="1p", setup=(), saves=(), lets=()):
    """Transients of one circuit with an impulse source for every kind, one run a line of `runs`.

    kinds maps a name to its (into, out_of) nodes. A run is (file, {kind: scale}, vectors):
    the kinds it names are scaled, the others held at zero, and the vectors are written.
    setup is repeated after every reset and lets after every transient.
    """
    params = [f".param dq_{name}=0" for name in kinds]
    sources = [pwl_source(f"impulse_{name}", into, out_of, times, charges, f"dq_{name}")
               for name, (into, out_of) in kinds.items()]
    lines = [circuit.rstrip(), *params, *sources]
    if saves:
        lines.append(".save " + " ".join(saves))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for filename, scales, vectors in runs:
        unknown = set(scales) - set(kinds)
        if unknown:
            raise MeasurementError(f"run {filename}: no impulse source for {sorted(unknown)}")
        for name in kinds:
            lines.append(f"alterparam dq_{name}={scales.get(name, 0)}")
        lines += ["reset", *setup, f"tran {step} {stop:.5e} 0 {step}", *lets,
                  f"wrdata {filename} {' '.join(vectors)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


# phase shifts

def crossings(time, signal):
    """Zero-crossing times of the rising and of the falling edges."""
    return {edge: measure._crossings(*measure._signal(time, signal), 0.0, edge)[1] for edge in ("rising", "falling")}


def shift_series(reference, perturbed, period):
    """Crossing times of the reference and the perturbed run's delay against each, both edges."""
    times, delays = [], []
    for edge, base in reference.items():
        other = perturbed[edge]
        if base.size == 0 or other.size == 0:
            raise MeasurementError(f"no {edge} zero crossings")
        nearest = np.clip(np.searchsorted(other, base), 1, other.size - 1)
        left, right = other[nearest - 1], other[nearest]
        match = np.where(np.abs(left - base) < np.abs(right - base), left, right)
        keep = np.abs(match - base) < period / 4
        times.append(base[keep])
        delays.append(match[keep] - base[keep])
    times, delays = np.concatenate(times), np.concatenate(delays)
    order = np.argsort(times)
    return times[order], delays[order]


def _mean_delay(times, delays, start, stop, where):
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"{where}: {np.count_nonzero(inside)} zero crossings in the window, at least 4 are needed")
    return float(np.mean(delays[inside])), float(np.ptp(delays[inside]))


def phase_shifts(reference, perturbed, slots, period, window=WINDOW):
    """Phase shift (rad, positive for an advance) of every impulse, and the spread of the delay in its window.

    reference and perturbed are (time, tank) arrays. Slot k's shift is the change in
    the mean crossing delay from the window after slot k - 1 (before slot 0, the
    three cycles ahead of it) to the window after slot k.
    """
    base = crossings(*reference)
    times, delays = shift_series(base, crossings(*perturbed), period)
    before, _ = _mean_delay(times, delays, slots[0] - 3 * period, slots[0] - 2 * PULSE, "before the first impulse")
    shifts, spreads = [], []
    for index, slot in enumerate(slots):
        after, spread = _mean_delay(times, delays, slot + window[0] * period, slot + window[1] * period,
                                    f"impulse {index}")
        shifts.append(-2 * math.pi * (after - before) / period)
        spreads.append(2 * math.pi * spread / period)
        before = after
    return np.array(shifts), np.array(spreads)


def slot_phases(time, tank, slots):
    """Phase (rad from the positive peak, 0 to 2 pi) of the reference tank at every impulse time."""
    rising = crossings(time, tank)["rising"]
    phases = []
    for slot in slots:
        index = np.searchsorted(rising, slot)
        if index == 0 or index == rising.size:
            raise MeasurementError(f"impulse at {slot:.4e} s is not between two rising crossings")
        start, stop = rising[index - 1], rising[index]
        phases.append(np.mod(2 * math.pi * (slot - start) / (stop - start) - math.pi / 2, 2 * math.pi))
    return np.array(phases)


def gamma(shifts, charges, q_max):
    """ISF samples dphi q_max / dq."""
    shifts, charges = np.asarray(shifts, dtype=float), np.asarray(charges, dtype=float)
    if shifts.shape != charges.shape or not np.all(np.isfinite(shifts)):
        raise MeasurementError("phase shifts and charges differ in count or a shift is not finite")
    if not (q_max > 0 and np.all(charges > 0)):
        raise MeasurementError("q_max and every charge must be positive")
    return shifts * q_max / charges


class Fourier:
    """Least-squares Fourier series of an ISF sampled at known phases."""

    def __init__(self, phases, values, order=None):
        phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
        if phases.ndim != 1 or phases.shape != values.shape:
            raise MeasurementError("phases and values must be equal 1-D arrays")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise MeasurementError("an ISF sample is not finite")
        if order is None:
            order = min(HIGHEST_HARMONIC, (phases.size - 1) // 2)
        if order < 1 or phases.size < 2 * order + 1:
            raise MeasurementError(f"{phases.size} phases can't carry harmonics up to {order}")
        ordered = np.sort(np.mod(phases, 2 * math.pi))
        gaps = np.diff(np.concatenate((ordered, [ordered[0] + 2 * math.pi])))
        if np.max(gaps) > 4 * math.pi / phases.size:
            raise MeasurementError(f"phases leave a gap of {np.degrees(np.max(gaps)):.0f} degrees in the cycle")
        self.order = order
        solution, *_ = np.linalg.lstsq(self._basis(phases), values, rcond=None)
        self.dc = float(solution[0])
        self.cosines = solution[1::2]
        self.sines = solution[2::2]

    def _basis(self, x):
        x = np.asarray(x, dtype=float)
        columns = [np.ones_like(x)]
        for n in range(1, self.order + 1):
            columns += [np.cos(n * x), np.sin(n * x)]
        return np.stack(columns, axis=-1)

    def __call__(self, x):
        coefficients = np.concatenate(([self.dc], np.ravel(np.column_stack((self.cosines, self.sines)))))
        return self._basis(x) @ coefficients

    def harmonic(self, n):
        """Amplitude c_n of the n-th harmonic."""
        if not 1 <= n <= self.order:
            raise MeasurementError(f"harmonic {n} is outside the fit's 1 to {self.order}")
        return float(math.hypot(self.cosines[n - 1], self.sines[n - 1]))

    @property
    def rms(self):
        return float(math.sqrt(self.dc ** 2 + 0.5 * np.sum(self.cosines ** 2 + self.sines ** 2)))


class Measurement:
    """ISF samples of every kind of injection on one settled oscillator.

    The second impulse repeats the first phase with twice the charge, and the
    others cover the cycle.
    """

    def __init__(self, frequency, amplitude, q_max, slots, phases, charges, reference):
        self.frequency, self.amplitude, self.q_max = frequency, amplitude, q_max
        self.slots, self.phases, self.charges, self.reference = slots, phases, charges, reference
        self.single = np.delete(np.arange(len(slots)), 1)
        self.samples, self.spreads, self.fits = {}, {}, {}

    def add(self, kind, samples, spreads):
        self.samples[kind], self.spreads[kind] = samples, spreads
        self.fits[kind] = Fourier(self.phases[self.single], samples[self.single])

    def linearity(self, kind):
        """ISF with the single and with the doubled charge, and the fit's value at the doubled one's phase."""
        return float(self.samples[kind][0]), float(self.samples[kind][1]), float(self.fits[kind](self.phases[1]))


def measure_isf(folder, circuit, tank, kinds, inductance, frequency_guess, count=16, settle_cycles=12,
                fraction=0.01, setup=(), saves=(), lets=(), vectors=(), step="1p", name="isf"):
    """Settle the oscillator, then inject `count` impulses of each kind across one cycle.

    circuit is everything ahead of the control block, with the title first and the
    start-up .ic. tank is the expression of the (differential) tank voltage, kinds
    maps a kind to its (into, out_of) nodes, and frequency_guess must not lie above
    the oscillation frequency, so that the settling run holds settle_cycles cycles.
    Every charge is `fraction` of q_max, but the second impulse repeats the first
    phase with twice the charge. vectors are written from the reference run.
    """
    lets = [f"let tank = {tank}", *lets]
    settle_lines = [circuit.rstrip()]
    if saves:
        settle_lines.append(".save " + " ".join(saves))
    settle_lines += [".control", "set wr_singlescale", "set wr_vecnames", *setup,
                     f"tran {step} {settle_cycles / frequency_guess:.5e} 0 {step}", *lets,
                     f"wrdata {name}_settle.txt tank", ".endc", ".end"]
    spice.run("\n".join(settle_lines), folder, f"{name}_settle.sp")
    settled = waveform.read_wrdata(folder / f"{name}_settle.txt", ["tank"])
    rising = crossings(settled["time"], settled["tank"])["rising"]
    if rising.size < 9:
        raise MeasurementError(f"{rising.size} rising crossings in the settling run, at least 9 are needed")
    period = float(np.mean(np.diff(rising[-9:])))
    amplitude = measure.half_pp(settled["time"], settled["tank"], rising[-5])
    q_max = peak_charge(2 * math.pi / period, inductance, amplitude)

    # Neighbouring phases sit at most two slots apart, so that an error in the
    # planned period can't open a gap in the cycle.
    order = [0, *dict.fromkeys(step for pair in zip(range(1, count), range(count - 1, 0, -1)) for step in pair)]
    phases = 2 * math.pi * np.array(order) / count
    slots = slot_times(rising[-1] + period, period, np.insert(phases, 1, phases[0]))
    charges = np.insert(np.full(count, fraction * q_max), 1, 2 * fraction * q_max)
    stop = slots[-1] + (WINDOW[1] + 1) * period
    runs = [(f"{name}_reference.txt", {}, ["tank", *vectors])]
    runs += [(f"{name}_{kind}.txt", {kind: 1}, ["tank"]) for kind in kinds]
    deck = impulse_deck(circuit, kinds, slots, charges, runs, stop, step, setup, saves, lets)
    spice.run(deck, folder, f"{name}.sp")

    reference = waveform.read_wrdata(folder / runs[0][0], ["tank", *vectors])
    result = Measurement(1 / period, amplitude, q_max, slots,
                         slot_phases(reference["time"], reference["tank"], slots), charges, reference)
    for kind in kinds:
        perturbed = waveform.read_wrdata(folder / f"{name}_{kind}.txt", ["tank"])
        shifts, spreads = phase_shifts((reference["time"], reference["tank"]),
                                       (perturbed["time"], perturbed["tank"]), slots, period)
        result.add(kind, gamma(shifts, charges, q_max), spreads)
    return result


# estimate

def peak_charge(w0, inductance, amplitude):
    """q_max = C V with the tank capacitance 1 / (w0^2 L)."""
    if not (w0 > 0 and inductance > 0 and amplitude > 0):
        raise MeasurementError("w0, L and the amplitude must be positive")
    return amplitude / (w0 ** 2 * inductance)


def thermal_density(resistance, temp_c):
    """4kT/R in A^2/Hz."""
    if not resistance > 0:
        raise MeasurementError(f"resistance {resistance} ohm is not positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin / resistance


def sideband(weighted_density, q_max, offset):
    """Single-sideband ratio of Gamma^2 S (A^2/Hz), both averaged over the cycle: Gamma^2 S / (2 q_max^2 dw^2)."""
    if not (q_max > 0 and offset > 0):
        raise MeasurementError("q_max and the offset must be positive")
    if not (math.isfinite(weighted_density) and weighted_density >= 0):
        raise MeasurementError(f"noise density {weighted_density} is negative or not finite")
    return weighted_density / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)


def white_term(gamma_rms, density, q_max, offset):
    """Stationary white noise through the whole ISF."""
    _check_density(density)
    return sideband(gamma_rms ** 2 * density, q_max, offset)


def low_frequency_term(gamma_dc, density, q_max, offset):
    """Noise near dc (flicker and white), density read at the offset, through Gamma_dc."""
    _check_density(density)
    return sideband(gamma_dc ** 2 * density, q_max, offset)


def harmonic_term(gamma_rms, gamma_dc, density, q_max, offset):
    """Noise near the harmonics of w0, taken as white at the given density, through everything but Gamma_dc."""
    _check_density(density)
    if gamma_dc ** 2 > gamma_rms ** 2 * (1 + 1e-12):
        raise MeasurementError(f"Gamma_dc {gamma_dc} exceeds Gamma_rms {gamma_rms}")
    return sideband(max(gamma_rms ** 2 - gamma_dc ** 2, 0.0) * density, q_max, offset)


def _cycle_samples(gammas, densities):
    gammas, densities = np.asarray(gammas, dtype=float), np.asarray(densities, dtype=float)
    if gammas.shape != densities.shape or gammas.size == 0:
        raise MeasurementError("ISF and noise density samples differ in count")
    if not np.all(np.isfinite(gammas)):
        raise MeasurementError("an ISF sample is not finite")
    _check_density(densities)
    return gammas, densities


def cyclostationary_term(gammas, densities, q_max, offset):
    """White noise whose density follows the cycle: the cycle average of Gamma(x)^2 S(x)."""
    gammas, densities = _cycle_samples(gammas, densities)
    return sideband(float(np.mean(gammas ** 2 * densities)), q_max, offset)


def flicker_term(gammas, densities, q_max, offset):
    """1/f noise whose density at 1 Hz follows the cycle, through the dc part of Gamma(x) sqrt(S(x))."""
    gammas, densities = _cycle_samples(gammas, densities)
    return sideband(float(np.mean(gammas * np.sqrt(densities))) ** 2 / offset, q_max, offset)


def _check_density(density):
    density = np.asarray(density, dtype=float)
    if density.size == 0 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("a noise density is negative or not finite")


def decibels(ratio):
    if not ratio > 0:
        raise MeasurementError(f"ratio {ratio} is not positive")
    return 10 * math.log10(ratio)


def cycle_average(time, values, start, stop):
    """Uniform-in-time samples over [start, stop], so that a plain mean is the time average."""
    time, values = measure._signal(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window [{start:g}, {stop:g}] s is outside the record")
    grid = np.linspace(start, stop, 2048, endpoint=False)
    return grid, np.interp(grid, time, values)


def phase_of(time, tank, grid):
    """Phase (rad from the positive peak) of the tank at each time of the grid."""
    rising = crossings(time, tank)["rising"]
    index = np.searchsorted(rising, grid)
    if np.any(index == 0) or np.any(index == rising.size):
        raise MeasurementError("grid reaches outside the rising crossings")
    start, stop = rising[index - 1], rising[index]
    return np.mod(2 * math.pi * (grid - start) / (stop - start) - math.pi / 2, 2 * math.pi)


# small-signal parts

def tail_noise(folder, level, vdd, code, tail_voltage, frequencies):
    """Short-circuit noise current density (A^2/Hz) of the tail mirror, held at tail_voltage, at each frequency."""
    # The reference's own resistor is the bench's, so it is kept quiet.
    bias = [line + " noisy=0" if line.startswith("riref_source") else line
            for line in budget.tail_bias(level, vdd, code)]
    lines = [bench.preamble("tail mirror noise"), *bias,
             "vhold tail_source tail 0", f"vtail_bias tail_source 0 {tail_voltage}",
             "vbuffer_hold buffer_tail 0 0.5", "hsense sense 0 vhold 1",
             "vinput input 0 dc 0 ac 1", "rinput input 0 1k", ".control", "option sparse"]
    for index, frequency in enumerate(frequencies):
        lines += [f"noise v(sense) vinput lin 1 {frequency:.6e} {frequency:.6e}",
                  "let density = onoise_spectrum", f"echo \"density {index} $&density\"", "destroy all"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "tail_noise.sp")
    rows = budget.echoed_rows(log, "density", 2)
    values = {int(index): value for index, value in rows}
    if sorted(values) != list(range(len(frequencies))):
        raise MeasurementError(f"tail noise printed for {sorted(values)} of {len(frequencies)} frequencies")
    return [values[index] ** 2 for index in range(len(frequencies))]


def pair_sides(text, cell):
    """Pair fingers of one cell by side: left has its channel on tank_p and its gate on tank_n.

    Extraction may swap a finger's drain and source, so the channel is matched either way.
    """
    cells = bench._subcircuits(text)
    if cell not in cells:
        raise MeasurementError(f"cell {cell} is not in the netlist")
    sides = {"left": [], "right": []}
    for words in cells[cell]["lines"]:
        if len(words) < 6 or words[5].lower() != "sg13_lv_nmos":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        channel = {drain, source}
        if gate == "tank_n" and channel == {"tank_p", "tail"}:
            sides["left"].append(words[0].lower())
        elif gate == "tank_p" and channel == {"tank_n", "tail"}:
            sides["right"].append(words[0].lower())
    if not sides["left"] or len(sides["left"]) != len(sides["right"]):
        raise MeasurementError(f"pair fingers: {len(sides['left'])} left, {len(sides['right'])} right")
    return sides


def read_figures(path, names):
    """Every figure printed as `name = number` by a bench, which must hold the named ones."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError as error:
                raise MeasurementError(f"{path}: {line.strip()}") from error
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{path}: no figure for {', '.join(missing)}")
    return found
