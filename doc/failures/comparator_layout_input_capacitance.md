# Drawn comparator's input capacitance above its budget

With the comparator extracted, the comparator bench read 6.60 fF at ss_cold against 6 fF (`signoff sim signoff/wica.toml comparator --corner ss_cold`, extracted layout, 0.55 V winning window; the schematic reads 4.75 fF).

Cause: the gates of each input were joined by a Metal3 bar below the pair, with a Metal2 stub and stacked vias at every gate.
The two bars ran side by side across the row, and the extraction gave inp 0.60 fF to inn, 0.47 fF to vss and 0.18 fF to tail, about 1.4 fF in all.

Fix: both A gates hang from one poly bar below the row and both B gates from one above it, each with its own contacted pad.
inp's wiring fell to about 0.8 fF, most of it the poly bar over field.
The row now reads 5.52 fF at ss_cold and 4.55 fF at ff_cold (same command, extracted layout).
