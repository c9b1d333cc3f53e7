* ------------------------------------------------------------------
* logic.inc  RZ logic and data source in a transient, d_cosim
* ------------------------------------------------------------------

* Twice ngspice's reltol shortens every logic run; each bench's
* figures moved by far less than their rows' margins.
.options reltol=2e-3

* Timing in ns. A deck sets these after the include to override them,
* because the last .param wins.
.param lg_tref       = {1 / 6e6}                      ; REF period, s
.param t_rst_release = 5                              ; RST_N rises
.param t_pd_again    = 1e6                            ; PD rises again
.param t_pd_release2 = 2e6                            ; and falls again

* CODE changes, in order, each at its time in ns
* CODE is taken only where rz is low; its input rule asks for a bclk rise.
.param code_b = {code}    t_code_b = 1e6
.param code_c = {code_b}  t_code_c = 2e6
.param code_d = {code_c}  t_code_d = 3e6
.param code_e = {code_d}  t_code_e = 4e6
.param code_f = {code_e}  t_code_f = 5e6
.param code_g = {code_f}  t_code_g = 6e6
.param code_h = {code_g}  t_code_h = 7e6
.param code_i = {code_h}  t_code_i = 8e6

* REF, 6 MHz, 1 ns edges, through vddd/2 at 0.5 ns + k * lg_tref
Vlg_ref  lg_ref_s 0 pulse(0 {vddd} 0 1n 1n {lg_tref / 2 - 1n} {lg_tref})
Rlg_ref  lg_ref_s lg_ref 50

* PD and RST_N, 100 ps edges; PD reaches the macro through a buffer
* t_pd_release comes from the including deck
Vlg_pd   lg_pd_s  0 pwl(0 {vddd} {t_pd_release * 1n} {vddd} {t_pd_release * 1n + 100p} 0
+                        {t_pd_again * 1n} 0 {t_pd_again * 1n + 100p} {vddd}
+                        {t_pd_release2 * 1n} {vddd} {t_pd_release2 * 1n + 100p} 0)
Rlg_pd   lg_pd_s  lg_pd_a  50
Vlg_rst  lg_rst_s 0 pwl(0 0 {t_rst_release * 1n} 0 {t_rst_release * 1n + 100p} {vddd})
Rlg_rst  lg_rst_s lg_rst 50
Xlg_pd   pd       lg_pd_a  vddd 0 sg13g2_buf_2
Xlg_cpd   pd       0 cparasitic c=10f                        ; route to the macro

* M, CODE and pattern select, one source a bit
* m_div, code and pattern come from the including deck
Vlg_m4   lg_m4_s 0 {vddd * (floor(m_div / 16) - 2 * floor(m_div / 32))}
Vlg_m3   lg_m3_s 0 {vddd * (floor(m_div / 8)  - 2 * floor(m_div / 16))}
Vlg_m2   lg_m2_s 0 {vddd * (floor(m_div / 4)  - 2 * floor(m_div / 8))}
Vlg_m1   lg_m1_s 0 {vddd * (floor(m_div / 2)  - 2 * floor(m_div / 4))}
Vlg_m0   lg_m0_s 0 {vddd * (floor(m_div / 1)  - 2 * floor(m_div / 2))}
Rlg_m4   lg_m4_s lg_m4 50
Rlg_m3   lg_m3_s lg_m3 50
Rlg_m2   lg_m2_s lg_m2 50
Rlg_m1   lg_m1_s lg_m1 50
Rlg_m0   lg_m0_s lg_m0 50
* bit of a code, weight w
.func lg_bit(c, w) {floor(c / w) - 2 * floor(c / (2 * w))}
Vlg_c3   lg_c3_s 0 pwl(0 {vddd * lg_bit(code, 8)}
+   {t_code_b * 1n} {vddd * lg_bit(code, 8)} {t_code_b * 1n + 100p} {vddd * lg_bit(code_b, 8)}
+   {t_code_c * 1n} {vddd * lg_bit(code_b, 8)} {t_code_c * 1n + 100p} {vddd * lg_bit(code_c, 8)}
+   {t_code_d * 1n} {vddd * lg_bit(code_c, 8)} {t_code_d * 1n + 100p} {vddd * lg_bit(code_d, 8)}
+   {t_code_e * 1n} {vddd * lg_bit(code_d, 8)} {t_code_e * 1n + 100p} {vddd * lg_bit(code_e, 8)}
+   {t_code_f * 1n} {vddd * lg_bit(code_e, 8)} {t_code_f * 1n + 100p} {vddd * lg_bit(code_f, 8)}
+   {t_code_g * 1n} {vddd * lg_bit(code_f, 8)} {t_code_g * 1n + 100p} {vddd * lg_bit(code_g, 8)}
+   {t_code_h * 1n} {vddd * lg_bit(code_g, 8)} {t_code_h * 1n + 100p} {vddd * lg_bit(code_h, 8)}
+   {t_code_i * 1n} {vddd * lg_bit(code_h, 8)} {t_code_i * 1n + 100p} {vddd * lg_bit(code_i, 8)})
Vlg_c2   lg_c2_s 0 pwl(0 {vddd * lg_bit(code, 4)}
+   {t_code_b * 1n} {vddd * lg_bit(code, 4)} {t_code_b * 1n + 100p} {vddd * lg_bit(code_b, 4)}
+   {t_code_c * 1n} {vddd * lg_bit(code_b, 4)} {t_code_c * 1n + 100p} {vddd * lg_bit(code_c, 4)}
+   {t_code_d * 1n} {vddd * lg_bit(code_c, 4)} {t_code_d * 1n + 100p} {vddd * lg_bit(code_d, 4)}
+   {t_code_e * 1n} {vddd * lg_bit(code_d, 4)} {t_code_e * 1n + 100p} {vddd * lg_bit(code_e, 4)}
+   {t_code_f * 1n} {vddd * lg_bit(code_e, 4)} {t_code_f * 1n + 100p} {vddd * lg_bit(code_f, 4)}
+   {t_code_g * 1n} {vddd * lg_bit(code_f, 4)} {t_code_g * 1n + 100p} {vddd * lg_bit(code_g, 4)}
+   {t_code_h * 1n} {vddd * lg_bit(code_g, 4)} {t_code_h * 1n + 100p} {vddd * lg_bit(code_h, 4)}
+   {t_code_i * 1n} {vddd * lg_bit(code_h, 4)} {t_code_i * 1n + 100p} {vddd * lg_bit(code_i, 4)})
Vlg_c1   lg_c1_s 0 pwl(0 {vddd * lg_bit(code, 2)}
+   {t_code_b * 1n} {vddd * lg_bit(code, 2)} {t_code_b * 1n + 100p} {vddd * lg_bit(code_b, 2)}
+   {t_code_c * 1n} {vddd * lg_bit(code_b, 2)} {t_code_c * 1n + 100p} {vddd * lg_bit(code_c, 2)}
+   {t_code_d * 1n} {vddd * lg_bit(code_c, 2)} {t_code_d * 1n + 100p} {vddd * lg_bit(code_d, 2)}
+   {t_code_e * 1n} {vddd * lg_bit(code_d, 2)} {t_code_e * 1n + 100p} {vddd * lg_bit(code_e, 2)}
+   {t_code_f * 1n} {vddd * lg_bit(code_e, 2)} {t_code_f * 1n + 100p} {vddd * lg_bit(code_f, 2)}
+   {t_code_g * 1n} {vddd * lg_bit(code_f, 2)} {t_code_g * 1n + 100p} {vddd * lg_bit(code_g, 2)}
+   {t_code_h * 1n} {vddd * lg_bit(code_g, 2)} {t_code_h * 1n + 100p} {vddd * lg_bit(code_h, 2)}
+   {t_code_i * 1n} {vddd * lg_bit(code_h, 2)} {t_code_i * 1n + 100p} {vddd * lg_bit(code_i, 2)})
Vlg_c0   lg_c0_s 0 pwl(0 {vddd * lg_bit(code, 1)}
+   {t_code_b * 1n} {vddd * lg_bit(code, 1)} {t_code_b * 1n + 100p} {vddd * lg_bit(code_b, 1)}
+   {t_code_c * 1n} {vddd * lg_bit(code_b, 1)} {t_code_c * 1n + 100p} {vddd * lg_bit(code_c, 1)}
+   {t_code_d * 1n} {vddd * lg_bit(code_c, 1)} {t_code_d * 1n + 100p} {vddd * lg_bit(code_d, 1)}
+   {t_code_e * 1n} {vddd * lg_bit(code_d, 1)} {t_code_e * 1n + 100p} {vddd * lg_bit(code_e, 1)}
+   {t_code_f * 1n} {vddd * lg_bit(code_e, 1)} {t_code_f * 1n + 100p} {vddd * lg_bit(code_f, 1)}
+   {t_code_g * 1n} {vddd * lg_bit(code_f, 1)} {t_code_g * 1n + 100p} {vddd * lg_bit(code_g, 1)}
+   {t_code_h * 1n} {vddd * lg_bit(code_g, 1)} {t_code_h * 1n + 100p} {vddd * lg_bit(code_h, 1)}
+   {t_code_i * 1n} {vddd * lg_bit(code_h, 1)} {t_code_i * 1n + 100p} {vddd * lg_bit(code_i, 1)})
Rlg_c3   lg_c3_s lg_c3 50
Rlg_c2   lg_c2_s lg_c2 50
Rlg_c1   lg_c1_s lg_c1 50
Rlg_c0   lg_c0_s lg_c0 50
Vlg_s1   lg_s1_s 0 {vddd * (floor(pattern / 2) - 2 * floor(pattern / 4))}
Vlg_s0   lg_s0_s 0 {vddd * (floor(pattern / 1) - 2 * floor(pattern / 2))}
Rlg_s1   lg_s1_s lg_s1 50
Rlg_s0   lg_s0_s lg_s0 50

* into the logic: threshold at half vddd
Alg_in   [lg_ref lg_rst pd lg_data lg_m4 lg_m3 lg_m2 lg_m1 lg_m0 lg_c3 lg_c2 lg_c1 lg_c0 bclk_pin lg_s1 lg_s0]
+        [lg_dref lg_drst lg_dpd lg_ddata lg_dm4 lg_dm3 lg_dm2 lg_dm1 lg_dm0 lg_dc3 lg_dc2 lg_dc1 lg_dc0 lg_dbclk_in lg_ds1 lg_ds0] lg_adc
.model lg_adc adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p

* the logic and the data source, Verilator through d_cosim
* the first node of a vector is its most significant bit
Alg_rz   [lg_dref lg_drst lg_dpd lg_ddata lg_dm4 lg_dm3 lg_dm2 lg_dm1 lg_dm0 lg_dc3 lg_dc2 lg_dc1 lg_dc0]
+        [lg_drz lg_dbclk lg_darm lg_dq3 lg_dq2 lg_dq1 lg_dq0] lg_rz
Alg_src  [lg_dbclk_in lg_drst lg_dpd lg_ds1 lg_ds0] [lg_dsrc] lg_src
.model lg_rz  d_cosim simulation="$ROOT/build/cosim/serpa_rz.so"  delay=100p irreversible=1
.model lg_src d_cosim simulation="$ROOT/build/cosim/serpa_src.so" delay=100p irreversible=2

* out of the logic: cell-like edges, then kit buffers to the pins
* Count the nodes: bridge vectors of unequal length crash ngspice
* without a message.
Alg_out  [lg_drz lg_darm lg_dq3 lg_dq2 lg_dq1 lg_dq0 lg_dbclk lg_dsrc]
+        [lg_en_d lg_arm_d lg_b3_d lg_b2_d lg_b1_d lg_b0_d lg_bclk_d lg_data_d] lg_dac
.model lg_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=80p t_fall=80p
Xlg_en   en       lg_en_d   vddd 0 sg13g2_buf_2
Xlg_arm  arm      lg_arm_d  vddd 0 sg13g2_buf_2
Xlg_b3   b3       lg_b3_d   vddd 0 sg13g2_buf_2
Xlg_b2   b2       lg_b2_d   vddd 0 sg13g2_buf_2
Xlg_b1   b1       lg_b1_d   vddd 0 sg13g2_buf_2
Xlg_b0   b0       lg_b0_d   vddd 0 sg13g2_buf_2
Xlg_bclk bclk_pin lg_bclk_d vddd 0 sg13g2_buf_2
Xlg_data lg_data  lg_data_d vddd 0 sg13g2_buf_2
Xlg_cen   en       0 cparasitic c=10f                        ; route to the macro
Xlg_carm  arm      0 cparasitic c=10f
Xlg_cb3   b3       0 cparasitic c=10f
Xlg_cb2   b2       0 cparasitic c=10f
Xlg_cb1   b1       0 cparasitic c=10f
Xlg_cb0   b0       0 cparasitic c=10f
Xlg_cbclk bclk_pin 0 cparasitic c=5f                         ; pin, out and back
Xlg_cdata lg_data  0 cparasitic c=5f
