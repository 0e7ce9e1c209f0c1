# Reset test of the logic in Icarus

The sequencer and SAR register reset asynchronously on rst_n low and must drive known levels on every output from then on. `tb/sar10_logic_reset_tb.sv` checks that in Icarus (`iverilog -g2012`, `vvp`) on `rtl/sar10_logic.sv` as it is, and `make logic-reset` prints the count of output bits found unknown.

## Testbench

Four copies of the logic run side by side from one 16 MHz clock. No register has an initial value, and rst_n is unknown at power-up in every run. cmp comes from a model of the SR latch, which takes a new decision from a fixed-seed pattern 10 ns after every falling edge that clkc_en enables.

| Run | SR latch at power-up | First reset | Second reset |
|---|---|---|---|
| 0 | low | edges 2 to 7 | none |
| 1 | high | edges 2 to 7 | none |
| 2 | unknown | edges 2 to 8 | cycle 8 of a conversion, in the low half |
| 3 | unknown | edges 3 to 8 | cycle 7 of a conversion, 1 ns after the rising edge |

Every reset is released 15 ns into a low half. The outputs (sample, clkc_en, dp, dn, code, valid, 31 bits) are checked 1 ns after each reset is asserted, and then 1 ns after and 1 ns before every rising and falling edge until the end of the run. The latch stays unknown in runs 2 and 3 until the comparator first evaluates, so a decision taken before cycle 4 would show up as an unknown bit.

A run that does not see two whole conversions after its last release, or makes fewer checks than planned, stops the testbench with `$fatal`, so a short or hung run never prints a count.

## Result

`make logic-reset` printed `reset_unknown_outputs = 0` with 504 to 508 checks a run, and 7, 7, 3 and 2 conversions after the last release in runs 0 to 3. It takes well under a second.

`tests/test_logic_reset.py` also runs the testbench on copies of the RTL in build/ with one register taken out of its reset branch. Without `valid <= 1'b0` it counted 320 unknown bits, and without `clkc_en <= 1'b0` it counted 96. A copy of the testbench cut to 20 edges exits non-zero and prints no count.
