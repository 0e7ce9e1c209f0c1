# Converter bench's time step

## What we saw

One adc_dc run took 738 CPU seconds at tt. CI runs the whole converter ten times (adc_dc at three corners, the
model-agreement bench at three, and the four runs with the supplies apart), which came to about two hours of CPU on
its own, against 160 minutes for the whole of CI.

## Cause

Every run log of the converter says "Reducing trtol to 1 for xspice 'A' devices". The logic's d_cosim code model
makes XSPICE cut the truncation-error factor from 7 to 1, which only tightens the analog step control. The logic's
events set their own breakpoints, so they do not need it. On top of that the configuration's reltol of 1e-4, chosen
for the block benches, and the deck's 0.5 ns print step, which ngspice also takes as the largest step, held the run
to 66120 time points over 8.4 us.

## Runs

Copies of the tt deck that signoff wrote (`signoff sim signoff/sar10.toml adc_dc --corner tt`, commit 94b680f,
without mismatch), run by ngspice on one thread with one option changed at a time, and read by the adc_dc post
script. The machine carried other jobs, by a load of 5 to 14 on 8 cores in the first five rows and 3 to 5 in the last
two, so the seconds compare only roughly. The last two were run side by side.

| trtol | reltol | largest step | solver | CPU s | time points | code of +0.66 V | analog current (uA) |
|---|---|---|---|---|---|---|---|
| 1 | 1e-4 | 0.5 ns | sparse | 738 | 66120 | 853 | 17.87 |
| 1 | 1e-3 | 0.5 ns | sparse | 430 | 37895 | 852 | 17.76 |
| 7 | 1e-4 | 0.5 ns | sparse | 466 | 40937 | 852 | 17.79 |
| 7 | 1e-4 | 0.5 ns | KLU | 570 | | | |
| 7 | 1e-4 | 2 ns | sparse | 354 | 30762 | 852 | 17.79 |
| 7 | 1e-3 | 0.5 ns | sparse | 251 | 25851 | 852 | 17.48 |
| 7 | 1e-3 | 2 ns | sparse | 194 | 15255 | 852 | 17.47 |

The other seven codes were the same in every run. The input of +0.66 V lies about 0.2 LSB from the edge 852/853
(852.8 codes on the best-fit line), and every setting but the first reads 852. KLU was slower than the default
sparse solver on this circuit.

## Fix

adc_dc and adc_sine set `.option xtrtol=7 reltol=1e-3` and a 2 ns largest step, so the converter steps as the block
benches do. With the option in the deck, `signoff sim signoff/sar10.toml adc_dc --corner C` (0.5 ns largest step
still) gave at ss and ff exactly the eight codes of the earlier deck (45 180 320 455 578 714 854 978 and 43 179 319
455 579 714 855 980), and the analog current moved by 0.3 % at ss and 2.2 % at ff.

## The model-agreement row

The first CI run with these options (commit b46a53b) read model_agreement 2 LSB at tt: the model put +0.66 V at code
854 and the transistors at 852. The same tt deck on the new comparator layout, run again by ngspice alone, read:

| trtol | reltol | largest step | CPU s | code of +0.66 V |
|---|---|---|---|---|
| 1 | 1e-5 | 0.5 ns | 1185 | 853 |
| 1 | 1e-4 | 0.5 ns | 652 | 853 |
| 7 | 1e-4 | 2 ns | 337 | 853 |
| 7 | 1e-3 | 2 ns | 171 (CI mean) | 852 |

So that input lies within the numerical error of reltol 1e-3 from its edge, and the tightest run agrees with 853. The DC rows allow 2 LSB and keep the
faster deck, while the model-agreement bench, which compares codes one for one, drops reltol 1e-3 from its copy of the
deck and runs at the configuration's 1e-4, with trtol 7 and the 2 ns largest step.
