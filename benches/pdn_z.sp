VDDQ network impedance at the die node

* supply held, 1 A injected at the die node
Vext vddq_ext 0 dc {vddq} ac 0
Iinj 0 vddq dc 0 ac 1
X1 vddq_ext vddq 0 pdn_vddq

* decoupling array alone, bump path opened through 1 Gohm
Rfloat vddq_ext2 0 1g
Iarr 0 vddq2 dc 0 ac 1
X2 vddq_ext2 vddq2 0 pdn_vddq

.control
ac dec 200 10meg 20g
let zmag = mag(v(vddq))
let zre2 = real(v(vddq2))

* take figures from whole vectors, because meas echoes stray name = value lines
let zmax_ohm = vecmax(zmag)
let peak = zmag ge zmax_ohm
let fres_ghz = vecmax(peak*frequency)/1e9
let rseries_ohm = mean(zre2)
let spread = vecmax(zre2) - vecmin(zre2)
if zmax_ohm <= 0 or fres_ghz <= 0 or rseries_ohm <= 0 or spread > 1e-3
  echo "pdn_z: figures could not be taken"
  quit 1
end
echo "zmax_ohm = $&zmax_ohm"
echo "fres_ghz = $&fres_ghz"
echo "rseries_ohm = $&rseries_ohm"
.endc
.end
