# bias: start-up latched at the slow process when cold

A version of the start-up branch with a strong pull-down (MS1 4 µm by 0.5 µm) and a stronger pull-up (MS3 0.5 µm by 4 µm) started in under 7 ns at tt, slow and fast. At the slow process with 2.375 V and -40 °C, the start-up transient of the bias bench instead settled with 712 µA in every output. MS1 held pg at 0.56 V, so MB had no headroom to lift na (0.54 V) above the threshold of MS2, which therefore never released the start-up.

MS1 is back to 1 µm by 1 µm and MS3 to 0.5 µm by 20 µm, while MS2 keeps its 10 µm by 0.5 µm. The start-up transient now settles at the operating point at tt, slow, fast, slow and cold, and fast and hot at 2.375 V, within 9 to 29 ns.
