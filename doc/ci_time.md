CI time
=======

CI runs `make check` on a fresh clone: pytest, the three layouts with their
LVS and extraction, the kit-rule script on each, then `signoff run` on
`signoff/vco_core.toml`, `signoff/vco_buffer.toml`, `signoff/vco_divider.toml`
and `signoff/boctune.toml` with eight jobs. The budget for this version is
420 CPU minutes and 60 minutes on 8 cores, 60 CPU minutes more than the
version before the divide-by-two stage.

## Landing run

The run of commit 40b125a (`bash .ci/run` on a fresh clone with an empty
HOME, run by `/usr/bin/time -v`) took 61.6 minutes on eight cores and 419.9
CPU minutes (24902.7 s user and 288.4 s system). The version before took
289.3 CPU minutes, and this version was to add at most 60, so its cap was
349 CPU minutes within the plan's 420 and 60 minutes on 8 cores. The run is
70.6 CPU minutes over that cap and 1.6 minutes over the wall time. The
divider and chain benches account for about 31 of the 130.6 CPU minutes
added (the table below). The rest was not broken down in this run. The
VCO benches now simulate the extracted buffer with its wiring, and the fault
runs redraw and extract the buffer and the divider, and either may hold it.
The four chain runs started last and ran about 5 minutes each, which sets
the wall time.

`signoff run` ended SIGNOFF PASS on `signoff/vco_core.toml`,
`signoff/vco_buffer.toml` and `signoff/vco_divider.toml`. On
`signoff/boctune.toml` all 33 rows passed in 54.7 minutes of sign-off
(3280 s), but the run ended SIGNOFF FAIL on two of its four faults: the
divider fault's patch had lost its opening lines, which must say that it is
a deliberate test bug, and the buffer finger fault (4 um fingers) shorted
the drawn row, so the extraction failed instead of a row. Both were mended
after the run (the finger slip is now a doubled length, which moves
oscillates_typical to 9.437 GHz at tt) and checked on patched copies with
`signoff sim`: the divider fault gave divider_fails 5 at ss_cold with LVS
matching, and the finger fault 9.437 GHz at tt against 9.5 to 10.5 GHz. A
run of the faults alone (`signoff run signoff/boctune.toml --only faults`)
was started on the mended commit and had not ended when this was written.
The whole run was not repeated on the mended commit for lack of time.

## Bench CPU time a corner

Each figure is the user and system time of one `signoff sim` of the bench at
one corner, on the extracted cells, with other runs sharing the machine, so
the figures run a little high. They are the runs made while the benches were
changed, and the notes say where a run used an earlier state. Three of the command benches run their
transients in three ngspice processes side by side, one thread each.

| bench | CPU minutes at tt | CPU minutes at ss_cold | notes |
|---|---|---|---|
| osc | 1.8 | 2.6 | codes 4 and 7 ran 30 and 32 cycles in these runs, 34 now; ss_cold with the sparse solver |
| tune | 10.8 | 19.6 | ss_cold with the sparse solver, beside other runs |
| kvco | 7.5 | 16.1 | ss_cold with the sparse solver and 2 late points run again |
| startup | 5.4 | | codes 0, 4, 5 and 7 |
| model | 18.5 | 17.0 | tt with the sparse solver and the model before its common-mode terms |
| rp | 2.3 | | 4.5 at ss_hot with the sparse solver |
| power | 1.6 | 1.6 | sparse solver |
| pn | 4.5 | | tt only |
| track | | 0.3 | ss_cold only |
| bandsel | 3.0 | | tt only |
| core (vco_core configuration) | | | 0.9 at ff_cold |
| divider | 0.4 | 0.4 | five short transients of the buffer and divider; 9.3 CPU minutes for tt with its 10 mismatch samples |
| chain | 5.1 | 5.1 | VCO, buffer and divider at codes 0, 7 and 4, code 4 for 15 ns with div_enable toggled; 4.5 at ss_hot and 4.9 at ff_cold |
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
| osc | codes 0, 4 and 7 at Vtune 0.55 V, 30 cycles (40 for the first, 32 for code 7) | oscillates_typical and drives_load read code 4 and the least buffered swing, and the mismatch rows read the three codes' tank amplitude |
| tune | every code at both Vtune ends (30 cycles) and at the lossiest Vtune (20 cycles at 2 ps); each of five mismatch samples at the Vtune ends only | band_overlap and both band edges read the ends, the amplitude rows the lossiest Vtune, and band_overlap_mismatch only the ends |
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
| divide-by-two, buffer and divider drawn | 61.6 min | 419.9 CPU min |

The cuts from the version before: start-up at four codes instead of eight
and shorter edge runs, tune's mismatch samples at the Vtune ends only,
settled transients of 30 cycles instead of 40, started with the supply node
at its operating level and the tail node at the lift learned from the run
before, and kvco in three processes.
