# Comparator kept its previous decision at small inputs

With the NAND latch straight on the StrongARM outputs, every decision at +-3.5 mV kept the previous state at tt without mismatch, while 50 mV decided correctly (comparator bench, schematic).

Cause: the NAND gate load on each StrongARM output depends on the state that the latch holds, which unbalances the regeneration by more than 3.5 mV.

Fix: two small inverters per side between the StrongARM and the latch, so both outputs see the same load whatever the latch holds. The first inverter has a weak PMOS so that it switches only well below the common-mode dip of evaluation.

The NAND latch was later replaced by a driver latch whose pull-downs sit on sai, behind the first inverters, and the first inverter's PMOS was widened to 0.7u once the dip was measured (see the note on the drawn comparator's decision time).
