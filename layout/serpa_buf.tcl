# ----------------------------------------------------------------------
# serpa_buf.tcl  carrier buffer, the drawn core with its loop closed
# ----------------------------------------------------------------------
# Run by `make layout`, which writes build/layout/serpa_buf.gds: the
# drawing of layout/serpa_buf_core.tcl, with fb and in1 joined by a short
# metal-4 wire at the left edge and five ports (rfin left, clk right,
# vdda, armb and vssa as rails). The macro places this cell.
set closed_loop 1
source layout/serpa_buf_core.tcl
