# dzpump: source switch on the DN mirror

One version switched the DN current with a 16u lv nMOS in the source of the 4 x 10u/1u mirror, which keeps the lv device below vdig. At tt the DN current reached only 100 to 130 uA during a 1 ns pulse instead of about 190 uA. The mirror source stepped by about 0.5 V at every turn-on, and its gate-source capacitance kicked the ibias node, which recovers slowly through the diode. After the pulse the same capacitance kept the mirror conducting in a long tail.

The mirror now keeps its source at vss and its drain is switched instead, by lv switches that sit under an hv cascode with its gate at vdig.
