# ----------------------------------------------------------------------------
# resize.tcl   placement repair with the smallest buffer only
# ----------------------------------------------------------------------------

# A buffer on a decoder line switches with the line, so the repair may resize
# drivers but buffer only with buf_1, the smallest buffer. The repair needs
# at least one buffer cell.
set_dont_use [get_lib_cells {*/sky130_fd_sc_hd__buf_2 */sky130_fd_sc_hd__buf_4 \
                             */sky130_fd_sc_hd__buf_6 */sky130_fd_sc_hd__buf_8 \
                             */sky130_fd_sc_hd__buf_12 */sky130_fd_sc_hd__buf_16 \
                             */sky130_fd_sc_hd__bufbuf_* */sky130_fd_sc_hd__clkbuf_* \
                             */sky130_fd_sc_hd__clkdlybuf4s* */sky130_fd_sc_hd__dlygate* \
                             */sky130_fd_sc_hd__dlymetal* */sky130_fd_sc_hd__lpflow_clkbufkapwr_* \
                             */sky130_fd_sc_hd__lpflow_lsbuf_* */sky130_fd_sc_hd__probe*}]
