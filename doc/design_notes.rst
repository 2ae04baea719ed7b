==============================
coeladder design notes
==============================

Each note records a failure met while designing, as symptom, cause and
fix. Figures are from the schematic, with the bench and corner named.

1. Preamplifier
===============

1.1 Auto-zero switch leakage
----------------------------

Symptom
   Thin-oxide auto-zero switches leaked 134 pA at L = 0.13 um and 1.4 nA
   at L = 1 um onto the top plate at ff 85 C, against a budget of 50 pA.

Cause
   A longer channel lowers this kit's threshold, so the long-channel
   remedy makes the leakage worse.

Fix
   Thick-oxide NMOS switches (sg13_hv_nmos 2u/0.45u) leak 5 to 17 pA with
   0.5 to 0.8 V across them, and still give 55 kohm at ss.

1.2 Auto-zero level out of its window
-------------------------------------

Symptom
   A moderate-inversion bias core with an all-rhigh resistor set V_az to
   0.39, 0.51 and 0.67 V at ss, tt and ff, against 0.30 to 0.43 V.

Cause
   The inversion level and rhigh's -2300 ppm/K made I R_L rise far faster
   than PTAT over the corners.

Fix
   A weak-inversion core (K = 8) and a bias resistor of 76 kohm rhigh in
   series with 64 kohm rppd, whose +170 ppm/K flattens the slope. The
   opchar run gives 0.324, 0.382 and 0.418 V at ss, tt and ff.

1.3 Loop gain with no crossover
-------------------------------

Symptom
   Breaking only the top-plate gate gave a return ratio that never
   reaches 0 dB (-1.3 dB peak), so no phase margin could be read.

Cause
   The hold side's auto-zero loop stays closed and absorbs half of the
   signal, which leaves a return ratio of A/(A + 2).

Fix
   The autozero bench reports the differential loop, worked out from the
   single break and a read of the hold node. A copy of the cell with the
   hold gate brought out as a port agreed within 0.5 deg.

1.4 Gate tunnelling onto the top plate
--------------------------------------

Symptom
   111 pA flows into the top plate at ff 85 C while the top plate sits
   0.38 V below its auto-zero level, above the 50 pA hold budget.

Cause
   Gate tunnelling of the thin-oxide input device. A 40u/0.5u pair drew
   359 pA. A thick-oxide pair has no headroom at ss.

Fix
   The pair was reduced to 16u/0.25u and an output clamp limits the swing,
   which leaves 111 pA. It stays open as a budget item: the output only
   saturates in the first trials, about 0.1 LSB. The first_conversion runs
   at ff for codes 2 and 253 are the test that shows it in the code.
