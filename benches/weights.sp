* weights.sp  group currents of the output array against 8:4:2:1
* ------------------------------------------------------------------
* Four copies of the array, each with one group on, switches on and
* the drain held at VDDA. Each group's DC current is held against its
* weight times the single leg's.

* supplies
Vdda  vdda  0     {vdd}
Vddd  vddd  0     {vddd}

* pins through kit buffers
Vhi   hi_a  0     dc {vddd}
Vlo   lo_a  0     dc 0
Xbhi  hi    hi_a  vddd 0 sg13g2_buf_2
Xblo  lo    lo_a  vddd 0 sg13g2_buf_2
Varm  arm_a 0     dc {vdd}
Xbarm arm   arm_a vdda 0 sg13g2_buf_2

* one array a group, drain current read at its own source
Vd3   vdda  d3    0
Vd2   vdda  d2    0
Vd1   vdda  d1    0
Vd0   vdda  d0    0
Xpa3  d3    hi    hi    lo    lo    lo    lo    arm   vdda  0     serpa_pa
Xpa2  d2    hi    lo    hi    lo    lo    lo    arm   vdda  0     serpa_pa
Xpa1  d1    hi    lo    lo    hi    lo    lo    arm   vdda  0     serpa_pa
Xpa0  d0    hi    lo    lo    lo    hi    lo    arm   vdda  0     serpa_pa

.control
op

* currents of the groups, in units of the single leg
let i_unit = i(vd0)
let r3 = i(vd3) / (8 * i_unit)
let r2 = i(vd2) / (4 * i_unit)
let r1 = i(vd1) / (2 * i_unit)
define vmax(x1, x2) 0.5 * (x1 + x2 + abs(x1 - x2))
let worst = 100 * vmax(abs(r3 - 1), vmax(abs(r2 - 1), abs(r1 - 1)))
let i_unit_ma = 1e3 * i_unit
echo "i_leg_ma = $&i_unit_ma"
echo "weight_err_pct = $&worst"
.endc
.end
