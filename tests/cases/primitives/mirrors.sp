output over input current of the mirror and diode pair test cells and drain current balance of the pair test cells

vsupply VDD 0 {vdd}

* mirrors: input diode-connected at 100 nA, output held at VDD/2; DA DB G S B
xm1 dam1 dbm1 dam1 0 0 mirror_nfet
im1 VDD dam1 100n
vm1 dbm1 0 {vdd/2}
xm4 dam4 dbm4 dam4 0 0 mirror_nfet_ratio
im4 VDD dam4 100n
vm4 dbm4 0 {vdd/2}

* diode pairs: the diode fed 100 nA, output held at VDD/2; DA DB S B
xd1 dad1 dbd1 0 0 diode_nfet
id1 VDD dad1 100n
vd1 dbd1 0 {vdd/2}
xd2 dad2 dbd2 VDD VDD diode_pfet
id2 dad2 0 100n
vd2 dbd2 0 {vdd/2}
xd3 dad3 dbd3 0 0 diode_nfet_ends
id3 VDD dad3 100n
vd3 dbd3 0 {vdd/2}

* pairs: both gates at VDD/2, a 200 nA tail, drains held at the far rail; DA DB GA GB S B
vgate gate 0 {vdd/2}
xpp dapp dbpp gate gate spp VDD pair_pfet
ipp VDD spp 200n
vapp dapp 0 0
vbpp dbpp 0 0
xpn dapn dbpn gate gate spn 0 pair_nfet
ipn spn 0 200n
vapn dapn 0 {vdd}
vbpn dbpn 0 {vdd}
xpm dapm dbpm gate gate spm 0 pair_nfet_min
ipm spm 0 200n
vapm dapm 0 {vdd}
vbpm dbpm 0 {vdd}

.control
set num_threads=1
op

* ratio of the output current to the input's 100 nA, and its error against the pattern's
* ratio: 1 for ABBA, 4 for BBABB
let ratio = -i(vm1)/100n
echo "ratio_mirror_nfet = $&ratio"
let error = (ratio/1 - 1)*100
echo "mirror_ratio_err_pct = $&error"
let ratio = -i(vm4)/100n
echo "ratio_mirror_nfet_ratio = $&ratio"
let error = (ratio/4 - 1)*100
echo "mirror_ratio_err_pct = $&error"

* the diode pairs, 1:1; the pfet pushes its output current into vd2, so i(vd2) is positive
let ratio = -i(vd1)/100n
echo "ratio_diode_nfet = $&ratio"
let error = (ratio/1 - 1)*100
echo "mirror_ratio_err_pct = $&error"
let ratio = i(vd2)/100n
echo "ratio_diode_pfet = $&ratio"
let error = (ratio/1 - 1)*100
echo "mirror_ratio_err_pct = $&error"
let ratio = -i(vd3)/100n
echo "ratio_diode_nfet_ends = $&ratio"
let error = (ratio/1 - 1)*100
echo "mirror_ratio_err_pct = $&error"

* drain current of A less that of B, over their mean
foreach cell pp pn pm
  let ia = abs(i(va$cell))
  let ib = abs(i(vb$cell))
  let imbalance = (ia - ib)/((ia + ib)/2)*100
  echo "pair_imbalance_pct = $&imbalance"
end
.endc

.end
