# Converter with vdda and vddd at opposite ends

vdda and vddd each range over 1.08 to 1.32 V, and sample, clkc and cmp cross between the two domains with no level
shifter. Every converter bench used to tie both supplies to one source, so a skew between them was never run.

## What changed

- adc_dc and adc_sine take vddd as a parameter of their own, which follows vdd unless a row sets it. The clock and
  reset sources, the kit cells and the d_cosim bridges of the logic all sit on vddd.
- The adc_dc post script reads the logic levels against the run's vddd, which the deck now writes beside the codes,
  and no longer against vdda.
- Two rows hold the eight DC inputs within 2 LSB after best fit at ss and ff with the supplies apart, one with vdda
  at 1.08 V and vddd at 1.32 V, and one the other way round.

## Runs

`signoff sim signoff/sar10.toml adc_dc --corner C` at each corner, on the deck with trtol 7 and reltol 1e-3 (note on
the converter bench's time step). A run with `--corner` also takes the rows' supply pairs at that corner, so tt was
run both ways as well. Worst error after best fit in LSB, and analog current in uA:

| Corner | equal supplies | vdda 1.08, vddd 1.32 | vdda 1.32, vddd 1.08 |
|---|---|---|---|
| tt | 0.56, 17.6 | 0.62, 15.6 | 0.70, 19.7 |
| ss | 0.99, 14.5 | 0.48, 14.5 | 1.09, 18.5 |
| ff | 0.63, 22.8 | 0.39, 18.1 | 0.89, 25.3 |

Every conversion was valid and every code bit a clean logic level. The codes move by at most 3 against equal
supplies, and most of that is gain (gain error 0.71 to 2.26 % apart, against 0.94 to 1.61 % with equal supplies).
No skew failed, so the datasheet allows the whole range on each supply independently.
