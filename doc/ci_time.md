CI time
=======

CI runs `make check` on a fresh clone: pytest, the three layouts with their
LVS and extraction, the kit-rule script on each, then `signoff run` on
`signoff/vco_core.toml`, `signoff/vco_buffer.toml`, `signoff/vco_divider.toml`
and `signoff/boctune.toml` with eight jobs. The plan's budget after the
divide-by-two stage is 420 CPU minutes and 60 minutes on 8 cores, and the
stage itself was to add at most 60 CPU minutes to the 289.3 of the version
before, a cap of 349.

## Landing run

The run of commit b6948bf (`bash .ci/run` on a fresh clone with an empty
HOME, run by `/usr/bin/time -v`) took 46.1 minutes on eight cores and 336.7
CPU minutes (19948.3 s user and 254.0 s system), within this version's cap
of 349 CPU minutes (289.3 for the version before, plus 60) and 60 minutes.
All four configurations ended SIGNOFF PASS: 280 tests, the three layouts
with their DRC, LVS and extraction, the core's, buffer's and divider's own
configurations, and on `signoff/boctune.toml` all 33 rows in 40.4 minutes of
sign-off (2421 s) and its four faults in 3.2 minutes (193 s). A run of
commit ea5ffb6, which changed only the documents, was green in 41.9 minutes
and 305.5 CPU minutes with the same figures in every configuration's
values.csv, and one of commit bf10ee7 in 41.2 minutes and 302.8 CPU minutes.

Two later runs of the same circuits and benches, on commits e6fbfe6 and
f0e1b7b, which changed only the documents (`bash .ci/run` on a fresh clone
with an empty HOME, timed by the shell's `time`, nothing else running), took
51.8 minutes and 379.4 CPU minutes, and 57.5 minutes and 420.5 CPU minutes.
Both ended SIGNOFF PASS on all four configurations, the second with the lock
compared, and the README's table printed from the second run's values.csv is
the same as the landing run's. The sign-off of `signoff/boctune.toml` took
2734 s and 3044 s of wall time there, against 2421 s in the landing run. The
same runs thus range from 302.8 to 420.5 CPU minutes, about 40 %, and the
cap of 349 CPU minutes holds only in the quicker runs, so it is on the
pending list.

The run before the landing run, of commit 40b125a, took 61.6 minutes and
419.9 CPU minutes. It met all 33 rows but ended SIGNOFF FAIL on two broken
fault patches, and the run of the mended commit failed on a third fault
whose layout build lost the kit's PCell module to a build beside it (failure
notes). Three changes took the time down:

- Settled transients allow the settling each corner needs. In the run of
  commit 40b125a every settled transient of tune, kvco, model and osc
  settled within 4 cycles at tt, ss_hot and ff_cold, the first of each deck
  too, and within 17 at ss_cold. The command benches now run 25 cycles (20
  measured) with no extra cycles for a deck's first run, and keep 30 and 10
  extra cold at low supply; a point that settles late still runs again. On
  tune at tt that cut the time points of the Vtune-end transients from
  60458 to 47613 (21 %). The osc deck, which has no rerun, keeps 34 cycles
  (40 for its first run) at ss_hot and ss_cold, where a buffer slip settles
  in 10 to 12 cycles, and runs 26 at tt and ff_cold, which took its run at
  tt from about 123 to 94 CPU seconds.
- The project's own rows start with the chain and the divider, so the
  longest of their runs start while the locked rows' runs end, and the run
  ends on the short divider samples, track and power runs. In the run of
  commit 40b125a the four chain runs started last and set the end.
- The faults' osc runs are shorter with the osc deck.

The figures moved by little: oscillates_typical 9.6436 GHz against
9.6432, kvco_spread 1.246 against 1.244 at tt, and phase_noise -106.58
against -106.82 dBc/Hz, because the pushing runs that it reads now have the
same length for all three cases, where the first of them ran 10 cycles
longer before. model_agreement is 0.347 % at tt in both.

The CPU time of the same bench differs between machines and days. The
tune bench of the version before the divider (commit 5c7f9ec) took 739 CPU
seconds at tt on this machine beside a second tune run, against the 10.8
CPU minutes (648 s) recorded for it when it landed; the same bench of
commit bd29e0d took 757 CPU seconds beside it.

## Bench CPU time a corner

Each figure is the user and system time of one `signoff sim` of the bench at
one corner, on the extracted cells, with other runs sharing the machine, so
the figures run a little high. They are the runs made while the benches were
changed, and the notes say where a run used an earlier state or shared the
machine with more runs; the machine ran the same bench up to about 15 %
slower on one day than on another. Three of the command benches run their
transients in three ngspice processes side by side, one thread each.

| bench | CPU minutes at tt | CPU minutes at ss_cold | notes |
|---|---|---|---|
| osc | 1.6 | 2.2 | 26 cycles at tt and ff_cold (34, 40 for the first, at ss_hot and ss_cold), this version, alone; 2.0 a run at 34 cycles with its ten samples beside it |
| tune | 12.6 | 19.6 | 25 cycles at tt, beside kvco and model (9 processes on 8 cores); 12.6 at 30 cycles beside one other tune run; ss_cold (30 cycles) from the version before |
| kvco | 9.3 | 16.1 | 25 cycles at tt, beside tune and model; ss_cold (30 cycles) from the version before, with 2 late points run again |
| startup | 5.4 | | codes 0, 4, 5 and 7 |
| model | 16.3 | 17.0 | tt with 25-cycle transistor transients, beside tune and kvco; ss_cold from the version before |
| rp | 2.3 | | 4.5 at ss_hot with the sparse solver |
| power | 1.6 | 1.6 | sparse solver |
| pn | 4.9 | | tt only, 25-cycle pushing runs |
| track | | 0.3 | ss_cold only |
| bandsel | 3.0 | | tt only |
| core (vco_core configuration) | | | 0.9 at ff_cold |
| divider | 0.9 | 0.4 | five short transients of the buffer and divider; 0.9 at tt alone this version; 9.3 CPU minutes for its 10 mismatch samples |
| chain | 5.0 | 5.1 | VCO, buffer and divider at codes 0, 7 and 4, code 4 for 15 ns with div_enable toggled; tt alone this version; 4.5 at ss_hot and 4.9 at ff_cold |
| buffer (vco_buffer configuration) | 0.1 | | one 10 GHz transient |
| divider_alone (vco_divider configuration) | 0.2 | | one 10 GHz transient |

The KLU solver took the tt figures of tune from 12.4 to 10.8 CPU minutes,
kvco from 9.6 to 7.5 (with its points also moved into three processes), rp
from 4.0 to 2.3 and pn from 5.9 to 4.5, with the same figures. Start-up fell
from 11.8 to 5.4 CPU minutes with the solver and the shorter edge runs.

The slow cold corner costs more than tt in every transient bench (1.4 to
1.7 times in these runs), because the simulator takes smaller steps there and
points run again. A frequency point
that settles too late to leave 20 measured cycles runs once more, 14 cycles
longer. At ss_cold that was 2 of 16 points in kvco and 1 of 24 in tune, and
none at the other corners.

## What each bench runs

| bench | runs | why |
|---|---|---|
| osc | codes 0, 4 and 7 at Vtune 0.55 V, 26 cycles at tt and ff_cold, 34 (40 for the first) at ss_hot and ss_cold | oscillates_typical and drives_load read code 4 and the least buffered swing, and the mismatch rows read the three codes' tank amplitude |
| tune | every code at both Vtune ends (25 cycles, 30 at ss_cold) and at the lossiest Vtune (20 cycles at 2 ps); each of five mismatch samples at the Vtune ends only | band_overlap and both band edges read the ends, the amplitude rows the lossiest Vtune, and band_overlap_mismatch only the ends |
| kvco | every code at Vtune 0.5 and 0.6 V | kvco_spread |
| startup | codes 0, 4, 5 and 7 from the enable edge (code 0 for 16 ns, the others 7.5 ns) and settled, 2 ps steps | the binding code changes with the corner, and the segment switches in at code 4; code 0 alone reads the gate and frequency at 15 ns |
| model | block sweeps, the fit, driven calibration runs, every code at Vtune 0.15, 0.5 and 0.95 V on transistors and on the model, the model's table and the band search | model_agreement at both Vtune ends and at the search Vtune, band_search_range |
| rp | block .ac runs and the critical-current search at every code | tail_margin at every corner, rp_agreement at tt |
| power | one settled transient at code 7 and standby transients at codes 0 and 7 | power and standby |
| pn | code search, Rp terms, .noise runs, pushing transients | phase_noise |
| track | an .ac from vtune to the segment's gate at codes 4 and 7 over Vtune | segment_tracking at ss_cold |
| bandsel, flow | Icarus benches on the model's table, the OpenROAD flow | the band-select rows |

## Earlier runs

| version | wall time on 8 cores | CPU time |
|---|---|---|
| tail mirror at L 1 um with the tail capacitor, before its benches were split into processes | 140 min | 518 CPU min |
| every mirror noise path counted, tank lines in every bench | 63.5 min | 458.5 CPU min |
| KVCO segment, standby and model, before the divider | 40.7 min | 289.3 CPU min |
| divide-by-two, buffer and divider drawn, first run | 61.6 min | 419.9 CPU min |
| divide-by-two, settling allowed by corner (landing run) | 46.1 min | 336.7 CPU min |

The cuts that took the version before the divider from 458.5 to 289.3 CPU
minutes: start-up at four codes instead of eight
and shorter edge runs, tune's mismatch samples at the Vtune ends only,
settled transients of 30 cycles instead of 40, started with the supply node
at its operating level and the tail node at the lift learned from the run
before, and kvco in three processes.
