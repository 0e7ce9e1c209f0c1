# Bootstrap switch distortion from a slow gate fall

## Symptom

With the gate discharged through the three-device stack and a 0.5 um M8, bootstrap_sine read thd_dbc = -72.0 dBc at tt, -73.0 at ss and -69.6 at ff, against -76 dBc and against -91.9, -89.6 and -76.9 on the first cut. The error was a clean third harmonic.

## Cause

The weak M8 kept M10 within vdda but slowed the gate fall to about 0.8 ns (90 to 10 %) from 1.97 V at ss. The switch then opens at a time and with a charge split that depend on the input. A run at tt with M8 back at 2 um and nothing else changed gave -89.0 dBc, and one with MSWB's bulk on vss instead of tee gave -74.2 dBc, so the gate fall is the main term.

## Fix

M8 is back at 2 um, and M7 and M10 are widened from 4 to 8 um, so that M10's source still stays near vdda - Vth with the stronger M8 below it.
