# logic_spice stopped in the ramp with the whole array

logic_spice first held rows 0 and 15 alone, the two it writes, and gave only those two cells a power-up state. With
the drawn array it holds all 16 rows, and the stimulus still nudged only rows 0 and 15. The other 14 cells rose
with the supply from exactly balanced sides, and the run stopped 65 ns into the ramp with "timestep too small" at
node xbuf_clk.net1 at tt (`signoff sim signoff/column.toml column --corner tt`, whose command runs logic_spice
beside the column deck; extracted core and array).

Fix: every bench's stimulus gives each of the 16 cells its power-up state, whether the bench drives that row or
not. A copy of the failing deck with the 16 initial conditions ran through at tt in 123 s, with the logic's power
at 0.037 uW as before.

The clean-clone CI run of commit 898edfe then stopped logic_spice 77 ns into the ramp at ss_cold, at the same node,
with all 16 cells given their states. Copies of that deck stopped at the same instant with no initial condition
at all, with two, and with the schematic array in place of the extraction; with the ramp stretched to 0.5 us,
with gmin at 1e-12, with trapezoidal integration and with more Newton iterations they stopped too, only later or
earlier. They ran through with a relative tolerance of 1e-5 (248 s), with a charge tolerance of 1e-16 C (321 s),
with first-order Gear (361 s), with the time step held to 10 ns for the whole run (still running after 4 minutes,
when it was stopped), and with the states nudged by 0.1 V in place of 0.3 V, which we take for luck.

Fix: logic_spice runs at a relative tolerance of 1e-5, the cheapest of the three. The other long benches keep the
configuration's 1e-4. It ran through at all five corners in the clean-clone CI run of commit ebf1df6.

The tolerance costs time: a copy of the deck at tt ran in 169 s at 1e-4 and in 329 s at 1e-5, and the whole CI
took 1557 s. A supply ramp drawn in 5 ns segments, each a breakpoint, let copies at the configuration's 1e-4 run
through at ss_cold, ff_hot and sf_hot (135 to 160 s), but the one at tt stopped at 41.55
us, where five write inputs move at once, with "timestep too small" at the same CLK buffer node. That ramp was not
taken.

The failing node is the inner node of the kit buffer that drives CLK from the bench's pulse source, and its output
carries the clock pin of every flip-flop. With that buffer and the other bench drivers on a supply that is up from
t = 0, holding column_ctrl's inputs low while its own supply ramps, copies of logic_spice ran through at 1e-4 at all
five corners in 134 to 156 s, with the logic's power as at 1e-5 (0.0373 uW at tt, 0.0143 uW at ss_cold, 0.745 uW
at ff_hot, 0.157 uW at sf_hot and 0.0447 uW at fs_cold), and so did the clean-clone CI run of commit b38b7d0.

That is not the cause. The logic-only deck of the power-down and low-rate benches (`benches/logic_modes.sp`),
whose drivers stand on the same steady supply, stopped 64 ns into the ramp at ss_cold at the same node at 1e-4 in
that CI run. Copies of it stopped there again with 18 fF of clock wiring on CLK (the routed clock net's load in the
flow's extraction) and, with the ramp stretched five times, at node CLK at the same supply level, about 0.3 V. One
with 10 fF on CLK ran through, which we take for luck. At 1e-5 it ran through at every corner.

Fix: logic_spice keeps the steady driver supply and the configuration's 1e-4, at which it has run at every corner.
The logic-only deck measures steady currents only, so it now starts from its operating point with its supply up
and RST_N low, at 1e-4. Copies ran through at all five corners in 50 to 59 s of CPU, with the same figures as the
ramped copies at 1e-5 within 1 %: 1.365 against 1.375 nA asleep at ss_cold, 17.887 against 17.883 nA at tt.

With the flow's routed netlist in place of the project's own Yosys netlist, the clean-clone CI run of commit a3cee0b
stopped logic_spice 74 ns into the ramp at ss_cold again, at node CLK. Copies of that deck stopped there with the
drivers' supply ramped too, with a sg13g2_buf_2 or a 200 Ohm resistor in the CLK driver, with 20 fF on CLK, and with
column_ctrl's own supply up from t = 0 (its operating point then failed). At a relative tolerance of 1e-5 the copy
passed the ramp and stopped at the clock edge at 7 us. It ran through with first-order Gear (400 s) and with a
charge tolerance of 1e-16 C (369 s), the two giving the logic's power within 0.8 % of each other (0.0173 and
0.0172 uW at ss_cold) and no weight error.

Fix: logic_spice runs at a charge tolerance of 1e-16 C.
