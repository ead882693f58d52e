# Phase noise

The `pn` bench gives a Leeson estimate, labelled as one, with every noise
path of the tail mirror counted. At tt the CI run of commit b6948bf picks
code 3 (9.919 GHz at Vtune 0.55 V), where the band2 segment is parked, with
Rp 286 ohm, a loaded Q of 6.43 (the coil and the tank lines' inductance) and
a 1.012 V amplitude. The noise factor is F = 1 + F_pair + F_tail = 1.85.
F_pair (0.81) comes from the pair's `.noise` at the critical current. F_tail
(0.03) comes from the mirror's noise near 2 w0, of which the tail capacitor
leaves 7.4 % to reach the pair (an `.ac` of the mirror, the capacitor and
the pair at their operating point).

The mirror's low-frequency noise moves the frequency through the tail
current. The bench measures that pushing with settled transients of the
extracted core and buffer, with 0.2 mA drawn from the tail node
(-65.5 kHz/uA) and from the buffer's tail (-16.4 kHz/uA, through the
buffer's input capacitance). The three pushing transients (none, tail,
buffer) run the same 25 cycles; before, the first of them ran 10 cycles
more as the first of its deck, and the run of commit 40b125a read -63.9 and
-14.6 kHz/uA and -106.82 dBc/Hz at 1 MHz. One `.noise` run of the mirror,
with the bench's reference noiseless, then senses the sum of the two leg
currents weighted by those figures, so the diode's noise, which reaches
every leg, adds coherently and the legs' own noise in power. The term is
S_f / (2 fm^2).

| offset | tank | tail near 2 w0 | mirror, low frequency | bias resistors (FM) | total (dBc/Hz) |
|---|---|---|---|---|---|
| 100 kHz | -93.0 | -110.3 | -80.1 | -96.3 | -79.7 |
| 1 MHz | -113.0 | -130.3 | -108.4 | -116.3 | -106.6 |
| 10 MHz | -133.0 | -150.3 | -132.1 | -136.3 | -128.7 |

The version before the band2 segment gave -106.2 dBc/Hz at 1 MHz in the
same bench, so the parked segment costs little here. Its gate resistors
modulate only the parked capacitance.

The estimate meets the specification's -104 dBc/Hz at 1 MHz and misses the
-109 dBc/Hz stretch row, which gates nothing. The mirror's low-frequency
term sets it, at 68.2 pA/rtHz of tail current at 1 MHz. With the mirror of
the version before this one (L 0.5 um, no tail capacitor) and the tank lines
in place the same bench gave -102.3 dBc/Hz, a miss, and the failure notes
list what was tried for the stretch row. Noise on the iref pin itself adds
0.5 dB at 1 MHz once it reaches 7.5 pA/rtHz (308 kHz/uA from the pin to the
frequency at 1 MHz).

A second estimate comes from the impulse sensitivity function of Hajimiri
and Lee's time-variant theory (`make isf CODE=2`, tt, extracted core,
outside CI, 19 CPU minutes with the pn bench it runs beside it). The table
below is from its run on the version before the band2 segment and was not
run again on this one. It puts charge impulses of 1 % of the tank's
peak charge (370 fC) into the tank, into the tail node and from a tank node
into the tail, at 16 phases of one settled cycle, and reads each phase shift
against a run that carries the same sources at zero. It then weights the
tank's loss (Rp 335 ohm), the pair's channel noise over the cycle (the
model's own instantaneous density, finger by finger), the pair's flicker
noise and the tail mirror's noise by the measured Gamma.

| offset | tank | pair | tail near 2 w0 | tail, low frequency | ISF estimate | Leeson estimate (dBc/Hz) |
|---|---|---|---|---|---|---|
| 100 kHz | -95.1 | -92.5 | -100.8 | -81.9 | -81.3 | -79.3 |
| 1 MHz | -115.1 | -112.5 | -120.8 | -110.3 | -107.2 | -106.2 |
| 10 MHz | -135.1 | -132.5 | -140.8 | -134.0 | -128.7 | -128.3 |

The two agree within 1.0 dB at 1 MHz. Gamma_rms is 0.82 for the tank, 0.48
for the pair and 0.18 for the tail, whose Gamma_dc of 0.15 carries its
low-frequency noise. The ISF estimate leaves out the buffer leg's pushing
and the bias resistors' FM, which put the Leeson figure 2.4 dB and 0.3 dB
higher, and it counts the tail's noise near 2 w0 without the tail
capacitor's share, which puts it 9.5 dB above the Leeson term there. Its
check of linearity, a doubled impulse at the first phase, read the tank's
Gamma 19 % apart (-0.392 and -0.468), where the version before this one
agreed within 3 %. The 2.2 GHz ring of the supply that each run starts with
is still decaying at the first impulse, so the first phase is the least
certain one.
