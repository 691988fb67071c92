Cross-path coupling, attempt 2: antiphase cancelling switches
=============================================================

Change: in each core, four small composite switches (NMOS 2 x 3/0.15 um, PMOS 6 x 4/0.15 um)
driven from the main switches' own gates with the polarities swapped, which drive an antiphase
copy of the switch node through a MIM capacitor Cx into the RF input. Ctank was cut to keep the
tank tuned (17.95 um with Cx 7 x 7 um, 14.8 um with Cx 10 x 10 um).

Run: as attempt 1, at ss_cold and ff_cold, 52b9923 (2026-12-23).

Result: Cx 7 x 7 um gave 1.373 steps at ss_cold (trim step 1.79 mV); Cx 10 x 10 um gave 1.075
steps at ss_cold and 0.443 at ff_cold (steps 1.69 and 1.26 mV), limit 0.18. Doubling Cx took only
a quarter more off, and the two corners ended 2.4 times apart, so a fixed Cx cannot track the
coupling over corners. Not adopted.
