* ------------------------------------------------------------------
* logic.inc  RZ logic and data source in a transient, d_cosim
* ------------------------------------------------------------------
* Set before this include: m_div (M, 2..20), code (0..15), pattern
* (0 all ones, 1 1010 repeating, 2 lead-in one, 1011 0010, zeros,
* 3 1011 0010 repeating), t_pd_release (ns, PD falls); the deck
* feeds node vddd at {vddd}. Optional, set after this include (the
* last .param wins): t_rst_release (ns, RST_N rises), t_pd_again and
* t_pd_release2 (ns, PD rises again and falls again), code_b, code_c
* and code_d with t_code_b, t_code_c and t_code_d (ns, CODE changes in
* that order; CODE is taken only where rz is low, but its input rule
* asks for a bclk rise).
* Gives the macro pins en pd b3 b2 b1 b0, and bclk_pin, each driven by
* a kit sg13g2_buf_2 on vddd. REF rises through vddd/2 at
* 0.5 ns + k * 166.67 ns. Libraries: make cosim (build/cosim/).

.param lg_tref       = {1 / 6e6}
.param t_rst_release = 5
.param t_pd_again    = 1e6
.param t_pd_release2 = 2e6
.param code_b        = {code}
.param t_code_b      = 1e6
.param code_c        = {code_b}
.param t_code_c      = 2e6
.param code_d        = {code_c}
.param t_code_d      = 3e6

* REF, 6 MHz, 1 ns edges
Vlg_ref  lg_ref_s 0 pulse(0 {vddd} 0 1n 1n {lg_tref / 2 - 1n} {lg_tref})
Rlg_ref  lg_ref_s lg_ref 50

* PD and RST_N, 100 ps edges; PD reaches the macro through a buffer
Vlg_pd   lg_pd_s  0 pwl(0 {vddd} {t_pd_release * 1n} {vddd} {t_pd_release * 1n + 100p} 0
+                        {t_pd_again * 1n} 0 {t_pd_again * 1n + 100p} {vddd}
+                        {t_pd_release2 * 1n} {vddd} {t_pd_release2 * 1n + 100p} 0)
Rlg_pd   lg_pd_s  lg_pd_a  50
Vlg_rst  lg_rst_s 0 pwl(0 0 {t_rst_release * 1n} 0 {t_rst_release * 1n + 100p} {vddd})
Rlg_rst  lg_rst_s lg_rst 50
Xlg_pd   pd       lg_pd_a  vddd 0 sg13g2_buf_2
Xlg_cpd   pd       0 cparasitic c=10f                        ; route to the macro

* M, CODE and pattern select, one source a bit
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
.param lg_c3a = {floor(code / 8) - 2 * floor(code / 16)}
+      lg_c3b = {floor(code_b / 8) - 2 * floor(code_b / 16)}
+      lg_c3c = {floor(code_c / 8) - 2 * floor(code_c / 16)}
+      lg_c3d = {floor(code_d / 8) - 2 * floor(code_d / 16)}
.param lg_c2a = {floor(code / 4) - 2 * floor(code / 8)}
+      lg_c2b = {floor(code_b / 4) - 2 * floor(code_b / 8)}
+      lg_c2c = {floor(code_c / 4) - 2 * floor(code_c / 8)}
+      lg_c2d = {floor(code_d / 4) - 2 * floor(code_d / 8)}
.param lg_c1a = {floor(code / 2) - 2 * floor(code / 4)}
+      lg_c1b = {floor(code_b / 2) - 2 * floor(code_b / 4)}
+      lg_c1c = {floor(code_c / 2) - 2 * floor(code_c / 4)}
+      lg_c1d = {floor(code_d / 2) - 2 * floor(code_d / 4)}
.param lg_c0a = {floor(code / 1) - 2 * floor(code / 2)}
+      lg_c0b = {floor(code_b / 1) - 2 * floor(code_b / 2)}
+      lg_c0c = {floor(code_c / 1) - 2 * floor(code_c / 2)}
+      lg_c0d = {floor(code_d / 1) - 2 * floor(code_d / 2)}
Vlg_c3   lg_c3_s 0 pwl(0 {vddd * lg_c3a} {t_code_b * 1n} {vddd * lg_c3a}
+   {t_code_b * 1n + 100p} {vddd * lg_c3b} {t_code_c * 1n} {vddd * lg_c3b}
+   {t_code_c * 1n + 100p} {vddd * lg_c3c} {t_code_d * 1n} {vddd * lg_c3c}
+   {t_code_d * 1n + 100p} {vddd * lg_c3d})
Vlg_c2   lg_c2_s 0 pwl(0 {vddd * lg_c2a} {t_code_b * 1n} {vddd * lg_c2a}
+   {t_code_b * 1n + 100p} {vddd * lg_c2b} {t_code_c * 1n} {vddd * lg_c2b}
+   {t_code_c * 1n + 100p} {vddd * lg_c2c} {t_code_d * 1n} {vddd * lg_c2c}
+   {t_code_d * 1n + 100p} {vddd * lg_c2d})
Vlg_c1   lg_c1_s 0 pwl(0 {vddd * lg_c1a} {t_code_b * 1n} {vddd * lg_c1a}
+   {t_code_b * 1n + 100p} {vddd * lg_c1b} {t_code_c * 1n} {vddd * lg_c1b}
+   {t_code_c * 1n + 100p} {vddd * lg_c1c} {t_code_d * 1n} {vddd * lg_c1c}
+   {t_code_d * 1n + 100p} {vddd * lg_c1d})
Vlg_c0   lg_c0_s 0 pwl(0 {vddd * lg_c0a} {t_code_b * 1n} {vddd * lg_c0a}
+   {t_code_b * 1n + 100p} {vddd * lg_c0b} {t_code_c * 1n} {vddd * lg_c0b}
+   {t_code_c * 1n + 100p} {vddd * lg_c0c} {t_code_d * 1n} {vddd * lg_c0c}
+   {t_code_d * 1n + 100p} {vddd * lg_c0d})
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
+        [lg_drz lg_dbclk lg_dq3 lg_dq2 lg_dq1 lg_dq0] lg_rz
Alg_src  [lg_dbclk_in lg_drst lg_dpd lg_ds1 lg_ds0] [lg_dsrc] lg_src
.model lg_rz  d_cosim simulation="$ROOT/build/cosim/serpa_rz.so"  delay=100p irreversible=1
.model lg_src d_cosim simulation="$ROOT/build/cosim/serpa_src.so" delay=100p irreversible=2

* out of the logic: cell-like edges, then kit buffers to the pins
Alg_out  [lg_drz lg_dq3 lg_dq2 lg_dq1 lg_dq0 lg_dbclk lg_dsrc]
+        [lg_en_d lg_b3_d lg_b2_d lg_b1_d lg_b0_d lg_bclk_d lg_data_d] lg_dac
.model lg_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=80p t_fall=80p
Xlg_en   en       lg_en_d   vddd 0 sg13g2_buf_2
Xlg_b3   b3       lg_b3_d   vddd 0 sg13g2_buf_2
Xlg_b2   b2       lg_b2_d   vddd 0 sg13g2_buf_2
Xlg_b1   b1       lg_b1_d   vddd 0 sg13g2_buf_2
Xlg_b0   b0       lg_b0_d   vddd 0 sg13g2_buf_2
Xlg_bclk bclk_pin lg_bclk_d vddd 0 sg13g2_buf_2
Xlg_data lg_data  lg_data_d vddd 0 sg13g2_buf_2
Xlg_cen   en       0 cparasitic c=10f                        ; route to the macro
Xlg_cb3   b3       0 cparasitic c=10f
Xlg_cb2   b2       0 cparasitic c=10f
Xlg_cb1   b1       0 cparasitic c=10f
Xlg_cb0   b0       0 cparasitic c=10f
Xlg_cbclk bclk_pin 0 cparasitic c=5f                         ; pin, out and back
Xlg_cdata lg_data  0 cparasitic c=5f
