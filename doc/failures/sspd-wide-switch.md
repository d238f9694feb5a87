# sspd: wide sampling switches

To raise the sampler bandwidth at the slow corner we first widened the switches from 4 to 8 and 16 um, dropped the 3.6 fF hold capacitors, and doubled the NOR pull-down. The small-signal tracking gain at 16 GHz rose (0.41 to 0.56 at slow), but the held gain fell. With 12 um switches and half-size dummies the short four-point sweep gave 0.173 V/rad at slow and 0.248 V/rad at tt, against 0.219 and 0.314 V/rad with 6 um switches. The channel charge of a wide switch also pulled the held level down. With 8 um switches, no dummies and a 0.3 V sampling level the hold nodes sat between 0.003 and 0.08 V at tt and fast, which leaves the gmpump input pair close to triode.

The switches are now 6 um with 3 um dummies clocked by trk_b, and the sampling level is 0.2 V. The held level stays between 0.20 and 0.26 V at every corner.
