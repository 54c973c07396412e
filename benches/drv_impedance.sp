tx_drv output impedance at mid-swing

* pull-up R = (vdd - vdd/2) / I with the pad forced to vdd/2 and pu_b = pd = 0 V
* pull-down R = (vdd/2) / I with the pad forced to vdd/2 and pu_b = pd = vdd

vsupply vdd 0 {vdd}

* pull-up on
vup_gate up_drive 0 0
rup_pu_b up_drive up_pu_b 50
rup_pd up_drive up_pd 50
vup_pad up_pad 0 {vdd/2}
xup up_pu_b up_pd up_pad vdd 0 tx_drv

* pull-down on
vdn_gate dn_drive 0 {vdd}
rdn_pu_b dn_drive dn_pu_b 50
rdn_pd dn_drive dn_pd 50
vdn_pad dn_pad 0 {vdd/2}
xdn dn_pu_b dn_pd dn_pad vdd 0 tx_drv

.control
set num_threads=1
op
let drv_up_ohm = (v(vdd) - v(up_pad)) / i(vup_pad)
let drv_dn_ohm = v(dn_pad) / (-i(vdn_pad))
echo "drv_up_ohm = $&drv_up_ohm"
echo "drv_dn_ohm = $&drv_dn_ohm"
.endc

.end
