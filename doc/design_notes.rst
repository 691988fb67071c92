Design notes
============

Each entry is a design failure met while building the receiver, with its cause and the fix. Figures
come from ``signoff sim signoff/orrery.toml BENCH --corner CORNER`` on the schematic unless an entry
says otherwise.

LNA
---

Bias current ran away at ff_cold
   The LNA drew 10 mA at ff_cold against 6 mA at tt. The bias replica was one 1.55 um finger and M1
   was built from 5 um fingers, so the two sat in different model bins and the mirror did not track
   over process. M1 is now 126 fingers of exactly the replica's 1.33 um, and ff_cold draws 6.2 mA.

Hand-run decks disagreed with signoff
   Early sizing decks run in plain ngspice, without the kit's ``ngbehavior=hsa`` setting, read W and
   nf differently and gave a wrong match and current. Tuning is now done only through signoff, or
   with the kit's spinit copied beside the deck.

A deck's own supply parameter overrode the corner
   A ``.param vdd=1.8`` left in a deck comes after signoff's corner value and wins, so every corner
   ran at 1.8 V. Decks now take ``vdd`` and ``dvdd`` from signoff only.

Noise of the port resistor
   Setting ``temp=`` on the 50 ohm port resistor to hold it at 290 K acted as an offset on the
   circuit temperature (about 317 K at 27 C). The port resistor is now ``noisy=0`` and its 290 K
   noise is added back in the noise figure.

Figures lost after a second analysis
   ``$&vector`` fails once a later analysis changes the current plot, so each figure is copied
   into a control variable as soon as it is computed.
