saturation current of the four-finger mosfet test cells against the one-finger cells

vsupply VDD 0 {vdd}

* nfet: gate at VDD, drain held at VDD by its own source
xn015a dn015a VDD 0 0 nfet_l015_f1
xn015b dn015b VDD 0 0 nfet_l015_f4
xn015c dn015c VDD 0 0 nfet_l015_f1_dummies
xn015d dn015d VDD 0 0 nfet_l015_f4_dummies
xn050a dn050a VDD 0 0 nfet_l050_f1
xn050b dn050b VDD 0 0 nfet_l050_f4
xn050c dn050c VDD 0 0 nfet_l050_f1_dummies
xn050d dn050d VDD 0 0 nfet_l050_f4_dummies
vn015a dn015a 0 {vdd}
vn015b dn015b 0 {vdd}
vn015c dn015c 0 {vdd}
vn015d dn015d 0 {vdd}
vn050a dn050a 0 {vdd}
vn050b dn050b 0 {vdd}
vn050c dn050c 0 {vdd}
vn050d dn050d 0 {vdd}

* pfet: source and well at VDD, gate and drain at ground
xp015a dp015a 0 VDD VDD pfet_l015_f1
xp015b dp015b 0 VDD VDD pfet_l015_f4
xp015c dp015c 0 VDD VDD pfet_l015_f1_dummies
xp015d dp015d 0 VDD VDD pfet_l015_f4_dummies
xp050a dp050a 0 VDD VDD pfet_l050_f1
xp050b dp050b 0 VDD VDD pfet_l050_f4
xp050c dp050c 0 VDD VDD pfet_l050_f1_dummies
xp050d dp050d 0 VDD VDD pfet_l050_f4_dummies
vp015a dp015a 0 0
vp015b dp015b 0 0
vp015c dp015c 0 0
vp015d dp015d 0 0
vp050a dp050a 0 0
vp050b dp050b 0 0
vp050c dp050c 0 0
vp050d dp050d 0 0

.control
set num_threads=1
op

foreach cell n015a n015b n015c n015d n050a n050b n050c n050d p015a p015b p015c p015d p050a p050b p050c p050d
  let current = abs(i(v$cell))*1e6
  echo "idsat_ua_$cell = $&current"
end

* one ratio for each device and length, without and with dummies
let ratio = i(vn015b)/i(vn015a)
echo "finger_ratio = $&ratio"
let ratio = i(vn015d)/i(vn015c)
echo "finger_ratio = $&ratio"
let ratio = i(vn050b)/i(vn050a)
echo "finger_ratio = $&ratio"
let ratio = i(vn050d)/i(vn050c)
echo "finger_ratio = $&ratio"
let ratio = i(vp015b)/i(vp015a)
echo "finger_ratio = $&ratio"
let ratio = i(vp015d)/i(vp015c)
echo "finger_ratio = $&ratio"
let ratio = i(vp050b)/i(vp050a)
echo "finger_ratio = $&ratio"
let ratio = i(vp050d)/i(vp050c)
echo "finger_ratio = $&ratio"
.endc

.end
