# lagless_sar10

lagless_sar10 is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 (sg13_lv MOS, cap_cmim) for on-die
telemetry beside noisy logic. It samples on the DAC top plates through gate-boosted switches and converts with
monotonic switching, so the array is half the usual size and the comparator's common mode falls from 0.5 V toward
ground during every conversion. The comparator is a PMOS-input StrongARM whose input pair keeps its headroom down to
ground and whose offset is sized to stay flat over that fall. It runs from 1.08 to 1.32 V over -40 to 125 C, takes a
16 MHz clock and a 1.0 V reference, and has a full scale of 2.0 V peak-to-peak differential.

```
 vinp ─[sar10_bootstrap]─┬─ topp ──────────┐
                         │ [sar10_cdac] p   ├─[sar10_comparator]─[sar10_srlatch]─ cmp ─┐
 vinn ─[sar10_bootstrap]─┼─ topn ──────────┘                                          │
                         │ [sar10_cdac] n                                              │
   sample, dp[8:0], dn[8:0], clkc  ◄──── kit cells ◄──── sar10_logic (SV) ◄────────────┘
                                                              clk, rst_n ─► code[9:0], valid
```

RESULTS_TABLE

## Running it

The sign-off tool `signoff` is needed, as installed on the project's machines, together with ngspice 45, xschem,
Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failure is on the open list in `signoff/pending`.

Convert eight DC inputs at the typical corner and print the codes:

```
make && signoff sim signoff/sar10.toml adc_dc --corner tt
```

Run the tests:

```
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in
`signoff/`.
