# Offset before trim: the longer mismatch run

The offset row (before trim, offset plus 5 nA of dark current within +/-15 nA, over 32 cycles)
is signed off with 8 mismatch samples a corner. The longer run, outside CI, takes 32 samples at
the corner whose 8 samples read furthest from zero in the clean-clone CI run of commit ef595d0
(ff_1p32V_m40C, 5.39-5.64 nA):

    make mc     # signoff sim signoff/stiloop.toml offset --corner ff_1p32V_m40C --samples 32 -j 2
                # then benches/mc_summary.py on its values table

## Run of 2026-12-23, commit 7371d56's circuit, schematic, whole circuit

Each sample is a chained whole-modulator transient (benches/loop.py offset: trim 00000, 4 cycles
of rst, 8 of settling, the 32-cycle window), with the first integrator as schematic (its layout
was not drawn in this circuit).

| row | samples | mean, nA | sigma, nA | worst, nA | outside +/-15 nA |
|---|---|---|---|---|---|
| offset_before_trim (offset_na, the reading further from zero) | 32 | 5.551 | 0.093 | 5.769 (sample 24) | 0 |
| offset_actual_capacitance (I_FS and C_int1 at the corner's MIM capacitance, 0.90) | 32 | 4.996 | 0.083 | 5.192 (sample 24) | 0 |

Every sample's chain completed: 5-14 pieces, 0-3 restarts, 0-4 decision retries; 112-253 s of
CPU a sample, 82 CPU-minutes in all, two samples at a time.

With 5 nA of dark current applied, the reading at the corner's capacitance averages 5.00 nA: the
modulator's own offset is under 0.1 nA here, and the nominal reading (the row's figure, the one
further from zero) is 11% high because this corner's MIM capacitance is 0.90 of typical.
Mismatch moves either reading by under 0.1 nA sigma, so a 6-sigma spread of about 0.6 nA sits
far inside both the +/-15 nA row and the trim's -16 to +15 nA. No sample failed.
