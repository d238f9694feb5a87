* lpf testbench: impedance of the loop filter against the ideal network

* FILTER UNDER TEST AND IDEAL REFERENCE
Iac 0 vtune DC 0 AC 1
Xlpf vtune 0 lpf
Iref 0 ideal DC 0 AC 1
Rideal ideal ideal_mid 4k
C1ideal ideal_mid 0 30p
C2ideal ideal 0 1.8p

.control
set num_threads=1
ac dec 50 10k 1G

let y = 1 / v(vtune)
let g = real(y)
let b = imag(y)
let zmag = mag(v(vtune))
let zideal = mag(v(ideal))
let zratio = zmag / zideal

* ELEMENT VALUES FROM THE ADMITTANCE
meas ac b10k find b at=10e3
meas ac g100m find g at=100e6
meas ac b1g find b at=1e9
meas ac ratio_fz find zratio at=1.3e6
meas ac ratio_fp find zratio at=23e6
meas ac ratio_10m find zratio at=10e6
if b10k <= 0 or g100m <= 0 or b1g <= 0
  echo "lpf_error = 1"
  quit 1
end
let ctotal = b10k / (2 * pi * 10e3)
let c2 = b1g / (2 * pi * 1e9)
let c1 = ctotal - c2
let r1 = 1 / g100m
let fz = 1 / (2 * pi * r1 * c1)
let fp = ctotal / (2 * pi * r1 * c1 * c2)
echo "r1 = $&r1"
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "fz = $&fz"
echo "fp = $&fp"
echo "z_ratio_1m3 = $&ratio_fz"
echo "z_ratio_10m = $&ratio_10m"
echo "z_ratio_23m = $&ratio_fp"
.endc
.end
