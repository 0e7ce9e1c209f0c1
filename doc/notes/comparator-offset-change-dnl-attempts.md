# Comparator offset change and the converter's DNL: three sizing attempts

The converter's DNL misses because codes 511 and 512 have one edge set by decision 1 (0.5 V common mode) and the
other by decision 10 (10.8 mV), so their DNL carries the comparator's offset change between those decisions
(1 mV is 0.51 LSB) plus the MSB's capacitor error. We made three sizing attempts on the comparator cell, each
within the plan's StrongARM (same ports, clock inverter, tail, pair, latch, reset devices and integration
capacitors), and measured each against the unchanged schematic on the same footing. None of them lands, and the
generator and schematic on this branch are unchanged. The drawn cell was not redrawn for any attempt.

## Method

Every attempt is a sizes file for `xschem/gen_comparator.py --sizes`, typed into a schematic by the generator,
netlisted by xschem with the Makefile's command and copied over `build/netlist/sar10_comparator.spice` before the
runs. The sizes files are not kept, so their content is given in the tables below.

The model runs of these attempts used the model of commit 223cf5a, which takes the bit-pattern kick at the last
decision's common mode only and mirrors the p array's bits onto the n array. The later model reads the kick of codes
511 and 512 about 0.3 LSB wider (note on the bit-pattern kick against common mode), so its DNL figures are not
comparable with the ones below. The attempts are compared with each other, on the same model.

The schematic carries estimated wire loads (`wire_ff`, each a kit `cparasitic` to vss). The estimate starts from the
drawn cell's extracted totals per net (note on decision time after extraction, pass B): dp and dn 40 fF, outp and
outn 52 fF, tail 39 fF, clkb 28 fF, clkc 20 fF, inp and inn 17.6 fF. For a new sizing each total is scaled by the
mean growth of the rows that the net runs along:

| Net | Scaled with |
|---|---|
| dp, dn | input pair and latch PMOS rows |
| outp, outn | latch PMOS and latch NMOS rows |
| tail | tail and input pair rows |
| clkb | tail row for 14/24 of it, the rest (inverter, resets) fixed |
| clkc | fixed |
| inp, inn | input pair row |

A row's growth is its unit count times unit width over that of the drawn cell. Putting every coupling to vss
is pessimistic. The unchanged sizes with these loads decide in 8.04 ns at ss and -40 C, where the extracted cell
decides in 7.36 ns. So we hold every attempt to the baseline's own estimate (8.04 ns), which leaves the 0.68 ns
that the estimate reads above extraction as margin for the redrawn layout.

Each attempt was measured with these commands, in this order (all with `--schematic`, one core each):

| Step | Command | Figures |
|---|---|---|
| screen | `python3 -m sar10_extract.contributors --groups "input pair" "latch PMOS" "latch NMOS" --kinds vt l --steps 12` | referrals at 0.5 V, 0.05 V and 10.8 mV, tt, 27 C, no mismatch |
| offset | `signoff sim signoff/sar10.toml comparator_offset --corner tt --samples 8 --schematic` | offset_change_mv, offset_change_all_mv |
| decision | `signoff sim signoff/sar10.toml comparator_decision --corner ss --at temp=-40,125 --schematic` | t_decision_ns, i_comparator_ua |
| noise | `signoff sim signoff/sar10.toml comparator_noise --corner ff --schematic` | noise_mv at -40 and 125 C |
| model | `signoff sim signoff/sar10.toml model --corner tt --samples 8 --schematic` | dnl_lsb, inl_lsb |

Attempt 2 stopped after its screen, decision and noise, and only the baseline and attempt 3 went through the
model. The screen runs outside signoff, with the bench runner's variables set by hand (nominal tt models from
`cornerMOSlv.lib mos_tt` and the typical libraries of the other kinds, 1.2 V, 27 C) on the comparator and SR latch
netlists. Its root sum leaves out the width and current-factor draws and the reset devices, which added about
0.2 mV in quadrature in the third-pass table (note on offset contributors).

Before the formal runs, candidate sizings were sorted with two short runs that are not sign-off runs: the
decision testbench's own deck, copied from the baseline's ss, -40 C run folder with the comparator subcircuit
replaced and run in ngspice directly (it returns the signoff figure exactly for the baseline, 8.036 ns), and a
nominal transient at tt with 1 mV in, which reads the gain of dp - dn where the mean output reaches 0.1 V, the
tail node and the mean of dp and dn at that instant. The screens and these runs took the generator's `--spice`
output of the same sizes, whose device and wire lines match the xschem netlist line for line.

## Baseline

The unchanged sizes: clock inverter 3 + 3 units, tail 14 x 2u/0.5u, input pair 12 x 2u/0.5u a side (bulk on vdda),
latch PMOS 16 x 2u/0.5u a side (bulk on vdda), latch NMOS 16 x 1u/1u a side, resets 1u/0.13u, 8 capacitor units of
2.6 x 2.6 um a side, with the wire loads above.

| Figure | Result |
|---|---|
| screen, root sum of the change, 0.5 V to 0.05 V and to 10.8 mV | 0.849 and 1.001 mV |
| latch PMOS threshold referral, 0.5 V / 0.05 V / 10.8 mV | 0.160 / 0.971 / 1.119 mV/mV |
| offset_vs_cm, worst of 8 | 0.791 mV (sample 7) |
| offset_all_decisions, worst of 8 | 0.908 mV (sample 7), 4 of 8 above 0.5 mV |
| decision, ss, -40 / 125 C | 8.036 / 6.983 ns, 14.2 / 16.4 uA |
| noise, ff, -40 / 125 C | 0.345 / 0.470 mV rms |
| model, tt, 8 samples | dnl 0.798 LSB (samples 3 and 7), inl 0.640 LSB (sample 7) worst |

## Attempt 1: wider pair, latch area from the decision time it buys

At 10.8 mV the pair is in strong inversion when the latch takes over. The transient shows the tail node at
0.93 V with the gates at 10.8 mV, and dp and dn at 0.64 V, so the pair has 0.29 V across it at a gate drive
of about 0.4 V. Twice the pair width halves its current density, and at 0.5 V the lower gate drive leaves the tail
more headroom, which is what sets the decision time at ss. We spent that time on half again as much latch area.

Sizes: input pair 24 x 2u/0.5u a side, latch PMOS 24 x 2u/0.5u, latch NMOS 24 x 1u/1u, the rest as the baseline.
Wire loads: dp and dn 70, outp and outn 78, tail 58.5, clkb 28, clkc 20, inp and inn 35.2 fF.

| Figure | Result |
|---|---|
| screen, root sum, to 0.05 V and to 10.8 mV | 0.690 and 0.834 mV |
| latch PMOS threshold referral | 0.148 / 1.037 / 1.230 mV/mV |
| offset_vs_cm, worst of 8 | 1.748 mV (sample 1), 3 of 8 above 1.0 mV |
| offset_all_decisions, worst of 8 | 2.090 mV (sample 1), 6 of 8 above 0.5 mV |
| decision, ss, -40 / 125 C | 7.481 / 6.792 ns, 20.0 / 23.0 uA |
| noise, ff, -40 / 125 C | 0.349 / 0.491 mV rms |

The pair alone (24 units, baseline latch) decides in 6.31 ns on the estimate and lifts the gain of dp - dn at
10.8 mV from 1.65 to 1.83 where the outputs reach 0.1 V, but the latch PMOS threshold refers no less strongly at
the low common modes (1.23 against 1.12 mV/mV with the larger latch). The gain of the screen came from the latch
area alone. The 8 samples draw on other unit instances than the baseline's, and here they drew worse.

Each input gains 12 gate units and about 18 fF of estimated wire in attempts 1 to 3. The top-plate gain row
(0.99 % with the drawn cell against the specification's 2 %) was not run for any of them.

## Attempt 2: a tail that holds the current down at low common mode

A clocked tail in triode gives more current as the common mode falls, and the pair's gate drive grows with it.
Its length does not change the ratio. A single 2 um wide tail unit at ss and -40 C carries 3.5 times as much
current with 0.65 V across it as with 0.1 V, for every length from 0.13 um to 2 um (DC sweep, vgs 1.2 V). So we
took fewer tail units, with fewer capacitor units to keep the integration time at 0.5 V, on top of attempt 1.

Sizes: attempt 1 with the tail at 8 units and 4 capacitor units a side. Wire loads: dp and dn 70, outp and outn 78,
tail 50.1, clkb 21, clkc 20, inp and inn 35.2 fF.

| Figure | Result |
|---|---|
| screen, root sum, to 0.05 V and to 10.8 mV | 0.661 and 0.823 mV |
| latch PMOS threshold referral | 0.129 / 1.035 / 1.262 mV/mV |
| decision, ss, -40 / 125 C | 8.217 / 7.817 ns, 17.7 / 20.4 uA |
| noise, ff, -40 / 125 C | 0.585 / 0.812 mV rms |

The tail node at 10.8 mV fell from 0.84 to 0.77 V and the peak gain of dp - dn rose from 2.3 to 2.8, but the gain
where the outputs reach 0.1 V stayed at 1.7, because the pair now leaves saturation earlier. The latch PMOS
referral at the low common modes did not move, and the screen gained 1 % on attempt 1. Half the integration
capacitance breaks the noise limit (0.81 mV rms at ff and 125 C), and the decision time rose past the baseline's
estimate. The mismatch runs were not spent on it.

## Attempt 3: latch PMOS area, fewer latch NMOS, a stronger tail

Every screen above puts two thirds to four fifths of the variance on the latch PMOS, whose threshold refers at 1.1 to 1.3
mV/mV at 10.8 mV for every sizing. The latch NMOS refer at about 0.4 but have 1.8 times the threshold sigma per
area and load the outputs with their gates. Taking latch NMOS area off the outputs lets the latch PMOS lift them
sooner, at a mean dp of 0.57 V against 0.63 V, and a stronger tail gives back the integration time at 0.5 V.

Sizes: input pair 24 x 2u/0.5u, tail 20 x 2u/0.5u, latch PMOS 40 x 2u/0.5u, latch NMOS 16 x 1u/1u, 8 capacitor
units. Wire loads: dp and dn 90, outp and outn 91, tail 66.9, clkb 35, clkc 20, inp and inn 35.2 fF.

The screen gives the lowest sigma of the three, but its 8 samples drew the largest changes, with three of them
above 1.7 mV. The noise falls because dp and dn now carry 40 latch PMOS sources and 90 fF of estimated wire,
so that figure leans on the wire estimate more than the others do.

| Figure | Result |
|---|---|
| screen, root sum, to 0.05 V and to 10.8 mV | 0.652 and 0.774 mV |
| latch PMOS threshold referral | 0.168 / 1.070 / 1.248 mV/mV |
| offset_vs_cm, worst of 8 | 1.875 mV (sample 8), 3 of 8 above 1.0 mV |
| offset_all_decisions, worst of 8 | 2.246 mV (sample 8), 4 of 8 above 0.5 mV |
| decision, ss, -40 / 125 C | 7.705 / 6.777 ns, 23.4 / 27.1 uA |
| noise, ff, -40 / 125 C | 0.237 / 0.327 mV rms |
| model, tt, 8 samples | dnl 1.503 LSB, inl 1.102 LSB worst (sample 8), dnl above 0.8 LSB in 5 of 8 |

## Offset changes by sample

Over all ten decisions, tt, in mV. The sign is that of the offset at decision 10 less that at decision 1.

| Sizing | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | rms |
|---|---|---|---|---|---|---|---|---|---|
| baseline | -0.40 | -0.78 | +0.66 | +0.77 | +0.32 | +0.41 | +0.91 | -0.45 | 0.62 |
| attempt 1 | +2.09 | +0.29 | -0.39 | -0.77 | -1.25 | +1.30 | -1.13 | +0.56 | 1.12 |
| attempt 3 | -0.46 | -0.49 | +0.46 | +1.72 | -0.31 | +1.80 | -0.95 | -2.25 | 1.27 |

## Model DNL and INL by sample

The model bench at tt on the schematic netlists (LSB). The baseline's run stopped without a report during
sample 5, so its samples 5 to 8 were run afterwards by the bench's own command in their run folders, with the
runner's header and cells of each sample. Attempt 3's samples 7 and 8 were run the same way beside the runner,
and sample 7 came out the same both ways (0.9783 LSB).

| Sizing | Figure | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| baseline | dnl | 0.572 | 0.619 | 0.798 | 0.472 | 0.595 | 0.495 | 0.798 | 0.572 |
| baseline | inl | 0.516 | 0.407 | 0.511 | 0.372 | 0.609 | 0.365 | 0.640 | 0.457 |
| attempt 3 | dnl | 0.726 | 0.546 | 0.814 | 1.088 | 0.655 | 1.292 | 0.978 | 1.503 |
| attempt 3 | inl | 0.706 | 0.502 | 0.687 | 0.911 | 0.818 | 0.895 | 0.795 | 1.102 |

The DNL follows the offset change of the same sample (attempt 3's sample 8 changes by 2.25 mV, 1.15 LSB, and
reads 1.50 LSB) with the capacitor error on top, which in the baseline's sample 3 brings 0.66 mV of change to
0.80 LSB.

## Screening runs

Not sign-off runs (see the method). Gain is that of dp - dn where the mean output reaches 0.1 V, tt, 27 C.

| Sizing (units a side) | Decision, ss, -40 C (ns) | Current (uA) | Gain at 0.5 V | Gain at 10.8 mV |
|---|---|---|---|---|
| baseline | 8.04 | 14.2 | 3.28 | 1.65 |
| pair 24 | 6.31 | 16.8 | 4.10 | 1.83 |
| tail 8, 4 capacitor units | 8.07 | 12.1 | 3.32 | 1.66 |
| pair 24, latch 24 + 24 (attempt 1) | 7.48 | 20.0 | 3.71 | 1.77 |
| pair 24, latch 32 + 32 | 8.68 | 23.1 | 3.40 | 1.70 |
| attempt 1, tail 10, 6 capacitor units | 7.93 | 18.6 | 3.80 | 1.74 |
| attempt 1, tail 8, 4 capacitor units (attempt 2) | 8.22 | 17.7 | 3.83 | 1.68 |
| pair 24, latch PMOS 32, latch NMOS 16 | 7.67 | 20.4 | 3.86 | 2.02 |
| pair 24, latch PMOS 32, latch NMOS 24 x 0.5u/1u | 7.45 | 19.7 | 3.96 | 2.11 |
| pair 24, tail 20, latch PMOS 40, latch NMOS 16 (attempt 3) | 7.71 | 23.4 | 3.61 | 1.93 |

The sizing with latch NMOS of 0.5u/1u screened at 0.805 mV (latch PMOS 1.252 mV/mV at 10.8 mV), because the
smaller NMOS lost on their own sigma what the faster latch gained.

## Conclusion

No attempt lands. The worst of 8 samples over all ten decisions is 0.91 mV for the baseline, 2.09 mV for attempt 1
and 2.25 mV for attempt 3, against the 0.5 mV design target, and the screens give root-sum sigmas of 1.00,
0.83, 0.82 and 0.77 mV for the baseline and attempts 1 to 3. Attempt 3 went through the model, because it had
the lowest screen and met the decision time and noise, and its dnl reads 1.50 LSB in the worst sample, with 5 of
8 samples above 0.8 LSB. The unchanged schematic reads 0.798 LSB on its own draws, just inside the limit, where
the extracted cell reads 0.907 LSB on others, so the baseline's schematic figure is no sign that the row is met.
The generator and the schematic stay as they are.

- The latch PMOS threshold refers at 1.12 to 1.26 mV/mV at 10.8 mV for every sizing we screened, against 0.13 to
  0.17 at 0.5 V. Neither a wider pair, nor a weaker tail, nor an earlier latch turn-on moved it. What the screens
  gained came from latch area, which costs decision time at 0.5 V and ss and about 9 uA in attempt 3.
- Each sample draws every unit instance anew, so sizings with other unit counts get other draws. The samples
  rank the sizings the other way round from the screens: 0.62, 1.12 and 1.27 mV rms for the baseline and
  attempts 1 and 3, against screens of 1.00, 0.83 and 0.77 mV. Eight samples alone leave the rms about 25 %
  uncertain, which does not cover attempt 3 (1.65 times its screen). The screen leaves out the width,
  current-factor and reset draws and any interaction between groups, and we did not find which of these makes
  up the rest. The baseline's 0.91 mV is a favourable draw, as the extracted cell's 1.67 mV on other draws
  shows, so a worst-of-8 figure on these draws says little about a 20 % change in sigma.
- The worst of 8 normal draws lies at 1.78 sigma on average and below 2.48 sigma in 9 runs of 10. Meeting 0.5 mV
  in 8 samples therefore needs a sigma of 0.20 to 0.28 mV, which is 3 to 4 times below attempt 3's screen (itself
  a lower bound, without the width, current-factor and reset terms). By area that is 8 to 15 times attempt 3's
  latch, which the decision time cannot carry: 8 more units on each latch row cost 1.2 ns at ss in the screening
  runs.

The missing piece is a threshold margin, as the note on offset drift at low common mode found. At 10.8 mV the
latch PMOS start to lift the outputs when dp and dn reach 0.57 to 0.64 V (every sizing above), where the pair,
with its gate at 10.8 mV and its tail at 0.77 to 0.93 V, has only 0.15 to 0.29 V across it at a gate drive of
about 0.4 V and has left saturation. A DC check of one 2u/0.5u unit at tt shows why no sizing opens the margin.
A latch PMOS with its source 0.6 V below its well conducts 1 uA per square at a gate drive of 0.6 V, and from
0.13 um to 2 um its current per square at a fixed gate drive changes by less than 1.6 times (about 15 mV of
threshold). A kit lv NMOS with its source on vss conducts the same at 0.33 to 0.35 V.

A double-tail comparator would put that NMOS threshold where the latch PMOS threshold now sits. Its PMOS pair
integrates onto nodes reset to vss, and those nodes drive NMOS input devices of a separate latch stage. The pair
then needs to stay saturated only up to about 0.35 V instead of 0.6 V, which at 10.8 mV leaves it 0.25 V more
headroom than today, so the latch mismatch would refer through the pair's gain at every common mode, as it now
does at 0.5 V (0.13 to 0.17 mV/mV). In the usual arrangement it needs a second tail and latch stage, and outputs that reset high with a
different SR latch drive, so it changes the plan's comparator and its interface. It was not built, and it has to
be read by an independent reviewer first.
