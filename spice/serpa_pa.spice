* ------------------------------------------------------------------
* serpa_pa.spice  output array, group switches and bias
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* unit leg
* ------------------------------------------------------------------
.subckt serpa_pa_unit drain g line vdda vssa
* Xpr sits in an isolated p-well of its own, tied to its source, so its
* drain junction sees the drain less mid rather than the whole drain swing.
Xpr   drain vdda  mid  mid  sg13_lv_nmos w=16u   l=0.13u ng=8   ; gate at VDDA, holds mid near 0.65 V
Xcas  mid   line  src  vssa sg13_lv_nmos w=16u   l=0.2u  ng=12  ; 0.6 mA peak, 1.33 um fingers as replica
Xsw   src   g     vssa vssa sg13_lv_nmos w=8u    l=0.13u ng=6   ; triode, about 50 mV at 0.6 mA
.ends serpa_pa_unit

* ------------------------------------------------------------------
* group line switch
* ------------------------------------------------------------------
* Part of the line's decoupling (cpk) waits at VDDA while the group is
* off or disarmed and is shared onto the line as it turns on or arm
* rises, so the mirror has only the remainder to supply. The share,
* 0.62, keeps the slow corner short of vcas and lets the others
* overshoot, which the replica sinks fast. Sharing again at each arm
* lifts a line that leaked towards 0 over a long idle to near vcas
* before the feed has to.
.subckt serpa_pa_line bit pdn armb line vcas vdda vssa
.param wtg=1u wpd=0.5u sa=10u sb=10u
Xnp1  enb   bit   vdda vdda sg13_lv_pmos w=0.5u  l=0.13u         ; NAND2(bit, pdn), static, small
Xnp2  enb   pdn   vdda vdda sg13_lv_pmos w=0.5u  l=0.13u         ; static, small
Xnn1  enb   bit   nx   vssa sg13_lv_nmos w=0.5u  l=0.13u         ; stack of two, static
Xnn2  nx    pdn   vssa vssa sg13_lv_nmos w=0.5u  l=0.13u         ; stack of two, static
Xip   en    enb   vdda vdda sg13_lv_pmos w=1u    l=0.13u         ; drives the 4u pass gates of the 8-leg line
Xin   en    enb   vssa vssa sg13_lv_nmos w=0.5u  l=0.13u         ; equal edges with Xip

* share enable, on and armed
Xsp1  sy    enb   vdda vdda sg13_lv_pmos w=1u    l=0.13u         ; NOR2(enb, armb), stack of two
Xsp2  sh    armb  sy   vdda sg13_lv_pmos w=1u    l=0.13u         ; stack of two
Xsn1  sh    enb   vssa vssa sg13_lv_nmos w=0.5u  l=0.13u         ; static, small
Xsn2  sh    armb  vssa vssa sg13_lv_nmos w=0.5u  l=0.13u         ; static, small
Xhp   shb   sh    vdda vdda sg13_lv_pmos w=1u    l=0.13u         ; drives the share PMOS
Xhn   shb   sh    vssa vssa sg13_lv_nmos w=0.5u  l=0.13u         ; equal edges with Xhp

* line to vcas, or to 0 when off
Xtn   vcas  en    line vssa sg13_lv_nmos w={wtg} l=0.13u         ; pass, scaled to the group
Xtp   vcas  enb   line vdda sg13_lv_pmos w={wtg} l=0.13u         ; passes vcas near the NMOS threshold
Xoff  line  enb   vssa vssa sg13_lv_nmos w={wpd} l=0.13u         ; empties the line in well under 150 ns

* decoupling, 0.38 fixed and 0.62 precharged
Xca   line  vssa  cap_cmim w={sa}  l={sa}                        ; RF ground of the cascode gates
Xcb   cpk   vssa  cap_cmim w={sb}  l={sb}                        ; precharged share
Xpk   cpk   sh    vdda vdda sg13_lv_pmos w={wpd} l=0.13u         ; to VDDA when off or disarmed
Xsn   cpk   sh    line vssa sg13_lv_nmos w={wtg} l=0.13u         ; onto the line when on and armed
Xsp   cpk   shb   line vdda sg13_lv_pmos w={wtg} l=0.13u         ; full transfer near VDDA
.ends serpa_pa_line

* ------------------------------------------------------------------
* array, bias and group lines
* ------------------------------------------------------------------
.subckt serpa_pa drain g b3 b2 b1 b0 pd arm vdda vssa

* power-down and arm inverters
Xpdp  pdn   pd    vdda vdda sg13_lv_pmos w=0.5u  l=0.13u         ; static, small
Xpdn  pdn   pd    vssa vssa sg13_lv_nmos w=0.3u  l=0.13u         ; static, least size
Xamp  armb  arm   vdda vdda sg13_lv_pmos w=1u    l=0.13u         ; drives the feed switch and four share gates
Xamn  armb  arm   vssa vssa sg13_lv_nmos w=0.5u  l=0.13u         ; equal edges with Xamp

* reference, I_ref = (VDDA - V_D) / R_ref
* V_D sits near the diode's zero-temperature point, about 0.40 V at
* every corner, so the slow corner loses nothing when hot. Denser and
* sparser diodes both widened the spread from slow to fast_hot.
Xpds  rtop  pd    vdda vdda sg13_lv_pmos w=4u    l=0.13u         ; PD switch, 5 mV drop
Xref  rtop  vd    vssa rppd         w=0.5u  l=168.9u             ; 9.1 uA at tt
Xdio  vd    vd    vssa vssa sg13_lv_nmos w=15u   l=16u           ; near the zero-TC point
Xcpy  pg    vd    vssa vssa sg13_lv_nmos w=15u   l=16u           ; 1:1 copy, 16 um long for its drain at pg

* copy into replica
* Between bursts only the reference's two branches draw current. The
* feed and the replica open while arm is low, and vcas holds on the
* lines that are on. The armed period before a burst restores it from
* either rail.
Xpdi  pg    pg    vdda vdda sg13_lv_pmos w=8u    l=1u    ng=2    ; I_ref diode
Xpout feed  pg    vdda vdda sg13_lv_pmos w=120u  l=1u    ng=30   ; 15x, about 150 uA into replica at tt
Xfsw  feed  armb  vcas vdda sg13_lv_pmos w=24u   l=0.13u ng=6    ; feed switch, 40 to 50 mV across it
Xpgu  pg    pdn   vdda vdda sg13_lv_pmos w=0.5u  l=0.13u         ; mirror off in PD

* replica of one unit, about 1/4 of its fingers, protection device included
* so that its cascode sees about the unit's mid voltage at every corner
Xrpr  vcas  vdda  rmid rmid sg13_lv_nmos w=4u    l=0.13u ng=2   ; 1/4 of the protection device
Xrcas rmid  vcas  rsrc vssa sg13_lv_nmos w=4u    l=0.2u  ng=3   ; three cascode fingers
Xrsw  rsrc  arm   vssa vssa sg13_lv_nmos w=2u    l=0.13u ng=2   ; on while armed, as g high
Xvoff vcas  pd    vssa vssa sg13_lv_nmos w=0.5u  l=0.13u         ; vcas to 0 in PD

* group lines, 10 pF split 8:4:2:1, switches scaled to the group
Xl3   b3    pdn   armb  line3 vcas vdda vssa serpa_pa_line wtg=4u   wpd=2u   sa=36.8u sb=46.9u ; 5.33 pF
Xl2   b2    pdn   armb  line2 vcas vdda vssa serpa_pa_line wtg=2u   wpd=1u   sa=26u   sb=33.2u ; 2.67 pF
Xl1   b1    pdn   armb  line1 vcas vdda vssa serpa_pa_line wtg=1u   wpd=0.5u sa=18.4u sb=23.5u ; 1.33 pF
Xl0   b0    pdn   armb  line0 vcas vdda vssa serpa_pa_line wtg=0.5u wpd=0.3u sa=13u   sb=16.6u ; 0.67 pF

* unit legs, 8:4:2:1
Xu0   drain g line3 vdda vssa serpa_pa_unit
Xu1   drain g line3 vdda vssa serpa_pa_unit
Xu2   drain g line3 vdda vssa serpa_pa_unit
Xu3   drain g line3 vdda vssa serpa_pa_unit
Xu4   drain g line3 vdda vssa serpa_pa_unit
Xu5   drain g line3 vdda vssa serpa_pa_unit
Xu6   drain g line3 vdda vssa serpa_pa_unit
Xu7   drain g line3 vdda vssa serpa_pa_unit
Xu8   drain g line2 vdda vssa serpa_pa_unit
Xu9   drain g line2 vdda vssa serpa_pa_unit
Xu10  drain g line2 vdda vssa serpa_pa_unit
Xu11  drain g line2 vdda vssa serpa_pa_unit
Xu12  drain g line1 vdda vssa serpa_pa_unit
Xu13  drain g line1 vdda vssa serpa_pa_unit
Xu14  drain g line0 vdda vssa serpa_pa_unit

* end dummies, every terminal at vssa
Xdm0  vssa  vssa  vssa vssa vssa serpa_pa_unit
Xdm1  vssa  vssa  vssa vssa vssa serpa_pa_unit

.ends serpa_pa
