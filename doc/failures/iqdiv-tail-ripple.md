# iqdiv: clock-pair tail ripple

The first iqdiv had one common tail per latch, a 2 mA mirror of 40 units of 10 um by 1 um hv nMOS. The clock pair's emitters follow the higher of the two base nodes, so the tail node carries a rectified ripple at 32 GHz. An AC run of that mirror alone gives about 150 fF on its drain, which turns the ripple into a displacement current of the order of the tail current itself. In the tt run of the iqdiv testbench the latch outputs swung from 1.89 V to 2.57 V instead of 2.1 V to 2.5 V, with a notch of about 0.4 V inside the low level (read from the waveform).

Shrinking the mirror unit to 2.5 um by 0.45 um (56 fF at 2 mA) was not enough on its own: the swing was still 1.97 V to 2.54 V with a notch of about 0.3 V.

The fix splits each tail. Each clock transistor now has its own 1 mA half tail, and the two tails are joined by an rppd equal to the load. While both transistors conduct, their emitters follow their own bases, so the tail nodes see little of the common-mode ripple. With the small unit and the split tail the output runs from 2.05 V to 2.52 V at tt and the notch is about 0.1 V.
