# Band selection

`rtl/band_select.sv` picks the band code by counting the VCO divided by 32
over 256 cycles of a 50 MHz reference and comparing the count with a target,
one bit a step, most significant first. A search that ends on code c has not
always counted the slower code c + 1, so the logic then compares the two and
keeps the nearer. While it searches it holds `hold` high, and the PLL holds
Vtune at 0.46 V, close to the Vtune that halves the codes' ranges in the
model's table at tt (0.465 V at code 7 to 0.471 V at code 0, CI run of commit b6948bf, model
bench). Each step waits 32
reference cycles for the bank's switch nodes to settle, so a search takes
17.6 to 23.5 us. The datasheet gives its ports and timing.

The `bandsel` bench fits the model at tt, tabulates it and drives the RTL in
Icarus from a behavioural VCO and divide-by-32 built on that table
(`benches/band_select_tb.sv`). The targets lie 0.25 % above the search-Vtune
frequencies of codes 2, 4 and 6 and 0.25 % below those of codes 1, 3 and 5,
0.2 % inside both band ends, and 3 % above the band, and the expected code
of each is the one whose search frequency lies nearest. The bench also runs
the reset test (`benches/band_select_reset_tb.sv`), which counts output bits
left unknown after a synchronous reset. The model bench runs the same search
at every corner and counts the in-band targets that fall outside the chosen
code's Vtune range.

`flow/run.py` takes the logic through the stock OpenROAD flow for
ihp-sg13g2 (Yosys with read_slang, slow and fast Liberty corners, clk_div at
2.8 ns and clk_ref at 20 ns as asynchronous groups, a 5 % derate) to a routed
block in `build/flow`, then times it with OpenSTA at each corner with the
derate and counts the detailed-route violations of the final block.

The search clears its count at every window and takes the count from the
clk_div domain only when that window's start came back through the
synchroniser, so a dead VCO reads zero. It raises `no_clock` with `done` when
any window counted no edge or fewer than half of the target. The bench runs
four cases of that after the normal targets: the VCO stopped before the
search, stopped three quarters into its first window, running at a third of
its frequency, and running again.

In the CI run of commit b6948bf every target of the bandsel bench chose its expected code
(failures 0), every clock case raised or cleared `no_clock` as it should,
and the reset test left no output bit unknown. The flow routed 1,176 cells
with no violation, with a setup slack of 0.305 ns (slow corner) and a hold
slack of 0.114 ns (fast corner) after the derate.
