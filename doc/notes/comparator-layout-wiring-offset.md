# Drawn comparator decides the wrong way at low common mode

## What we saw

The first drawn comparator (the earlier schematic, 8u/0.5u pair with ng=4) passed DRC and LVS, but on its extracted netlist the decision bench at ss and -40 C gave 10.96 ns for one polarity and 12.12 ns for the other at 0.5 V common mode, against 7.29 ns for both on the schematic, and at the low common-mode end one polarity never decided correctly within the 60 ns window. The layout had added a systematic offset that 1 mV of input could not overcome near ground.

## Cause

Two things, both in the wiring.

- Every integration node and output carried about 20 fF of wire, most of it Metal3 tracks run beside supply shields at minimum space over the whole row.
- The wiring was not balanced. Each net of a differential pair sat on its own track, with different neighbours above and below, and the first pattern (ABBA ABBA with every unit the same way round) put the dn stubs where the dp stubs were not.

The decisive term was found by editing the extracted netlist of the decision bench and running it again in ngspice at tt. With all wire capacitors removed, both polarities decided in 3.58 ns at both common modes. With the wire capacitors averaged with their mirror images (dn with dp, outn with outp, inp with inn) the two polarities agreed again. Averaging all of them but one, the coupling from dn to outp against dp to outn (1.031 and 0.979 fF), brought the wrong decision back. A difference of 0.05 fF between those two couplings is enough, because the integration nodes rise by several hundred millivolts and push that charge differentially onto the outputs before the latch has gain.

## Fix

- The common-centroid pattern was changed to one whose mirror image swaps the sides (ABBAABBA BAABBAAB), with the right half of each row mirrored, so that every dn wire has a dp wire as its mirror image and every outn wire an outp wire.
- The two tracks of a differential pair swap halves at the middle of the cell, so both nets see the same neighbours. The crossover takes one net over on Metal4 and the other on Metal5, and the outputs cross over twice, once each way round, so that neither net collects more of one layer.
- The dn and dp spines were moved 3 um clear of the output crossovers. The clock tracks under the reset row run over the whole width, with a vss track between them and the latch NMOS.
- The shields beside dn and dp were removed and the tracks spaced instead.

With the present sizes the extracted dn and dp wiring agree within 0.01 % and outn and outp within 0.05 %, and every mirrored coupling pair agrees within 0.05 fF apart from the inputs' coupling to vss (0.1 fF). The own balance check (make symmetry) holds these figures to 1 % and the clock coupling to each integration node to 0.1 fF.

For the first unit-device comparator (8 units a side) the decision bench on the extracted netlists then gave 7.80 ns at ss and -40 C, against 6.58 ns for its schematic without wire loads, with both polarities within 0.03 ns of each other at each common mode.

## Still open

The present sizes (pair 10, latch PMOS and NMOS 16 units a side) give 8.34 ns at ss and -40 C on the extracted netlists (7.46 ns at 125 C) against the limit of 8 ns, and 7.03 ns on the schematic without wire loads. The two polarities still agree within 0.03 ns, so the miss is speed, not balance. The layout adds 37 fF of wiring to each integration node and 52 fF to each output, 31 fF to tail and 26 fF to clkb, where the schematic had estimated 3 to 5 fF. The largest single term is 21 fF between outn and outp, most of it the interleaved Metal2 lines of the common-centroid latch columns, which run at 0.52 um pitch through the shared output channels. Wider row pitches (1.6 um for the PMOS rows, 2.1 um for the latch NMOS) gained only 0.05 ns for 13 % more area, and a wider gap between the two tracks of each swapped output pair gained nothing, so neither was kept.

The later note on decision time after extraction closes this with a wider input pair and tail (pair 12 units a side, tail 14 units), which decide in 7.36 ns at ss and -40 C on the extracted netlists.
