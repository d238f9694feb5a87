# peakdet: offset current moved between corners

The rectifier and replica currents are copies of Vbe/RX through a pMOS diode, a pMOS copy into an nMOS diode and nMOS outputs. With 1 um channels the ratio of the rectifier current to Vbe/RX was 1.80 at tt, 1.91 at slow and 1.70 at fast, so the offset (rectifier current times ROFF) moved from 0.117 of Vbe at tt to 0.123 at slow and 0.111 at fast while the resistor ratio held within 0.7 %. The drain voltages of the copies differ by up to 0.8 V from their diodes, and the 1 um devices follow that. Figures from an operating point of the hand-written netlist (not committed) with the bias block of commit 0dc4bc7 (schematic).

The five devices of that path now have 3 um channels. The ratio is 2.016, 2.020 and 2.017 at tt, slow and fast, and the offset is 0.1293 to 0.1299 of Vbe.
