* ----------------------------------------------------------------------------
* sar_analog.sp   converter analog core with its logic interface
* ----------------------------------------------------------------------------

* The comparator and its clock buffer have supply pins of their own, so that
* their power is measured apart from the kit cells on vdd.
.subckt sar_analog vin vref vcm vdd vdd_comparator vdd_clock vss track track_b reset reset_b comp_clk
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+ seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ b5 b4 sub3 sub2 sub1 sub0 comp

* ----------------------------------------------------------------------------
* Capacitor array and reset
* ----------------------------------------------------------------------------
xarray  top bridge bot_seg0 bot_seg1 bot_seg2 bot_seg3 bot_seg4 bot_seg5 bot_seg6 bot_seg7
+       bot_seg8 bot_seg9 bot_seg10 bot_seg11 bot_seg12 bot_seg13 bot_seg14 bot_b5 bot_b4
+       bot_sub3 bot_sub2 bot_sub1 bot_sub0 vss  dac_array
xreset  top bridge vcm reset_buf reset_b_buf vdd vss  reset_switch

* ----------------------------------------------------------------------------
* Bottom-plate samplers
* ----------------------------------------------------------------------------
xs_seg0  vin  bot_seg0  track_buf  track_b_buf  vdd  vss  sampler
xs_seg1  vin  bot_seg1  track_buf  track_b_buf  vdd  vss  sampler
xs_seg2  vin  bot_seg2  track_buf  track_b_buf  vdd  vss  sampler
xs_seg3  vin  bot_seg3  track_buf  track_b_buf  vdd  vss  sampler
xs_seg4  vin  bot_seg4  track_buf  track_b_buf  vdd  vss  sampler
xs_seg5  vin  bot_seg5  track_buf  track_b_buf  vdd  vss  sampler
xs_seg6  vin  bot_seg6  track_buf  track_b_buf  vdd  vss  sampler
xs_seg7  vin  bot_seg7  track_buf  track_b_buf  vdd  vss  sampler
xs_seg8  vin  bot_seg8  track_buf  track_b_buf  vdd  vss  sampler
xs_seg9  vin  bot_seg9  track_buf  track_b_buf  vdd  vss  sampler
xs_seg10 vin  bot_seg10 track_buf  track_b_buf  vdd  vss  sampler
xs_seg11 vin  bot_seg11 track_buf  track_b_buf  vdd  vss  sampler
xs_seg12 vin  bot_seg12 track_buf  track_b_buf  vdd  vss  sampler
xs_seg13 vin  bot_seg13 track_buf  track_b_buf  vdd  vss  sampler
xs_seg14 vin  bot_seg14 track_buf  track_b_buf  vdd  vss  sampler
xs_b5    vin  bot_b5    track_buf  track_b_buf  vdd  vss  sampler
xs_b4    vin  bot_b4    track_buf  track_b_buf  vdd  vss  sampler

* ----------------------------------------------------------------------------
* Bottom-plate drivers
* ----------------------------------------------------------------------------
* Each logic bit is inverted by a kit inverter, so a bit of 1 puts the plate
* at vref. Main drivers float while tracking; sub drivers always drive.
xi_seg0  seg0  vss vss vdd vdd  in_seg0  sky130_fd_sc_hd__inv_1
xd_seg0  in_seg0  track_b_buf track_buf bot_seg0  vref vss  driver
xi_seg1  seg1  vss vss vdd vdd  in_seg1  sky130_fd_sc_hd__inv_1
xd_seg1  in_seg1  track_b_buf track_buf bot_seg1  vref vss  driver
xi_seg2  seg2  vss vss vdd vdd  in_seg2  sky130_fd_sc_hd__inv_1
xd_seg2  in_seg2  track_b_buf track_buf bot_seg2  vref vss  driver
xi_seg3  seg3  vss vss vdd vdd  in_seg3  sky130_fd_sc_hd__inv_1
xd_seg3  in_seg3  track_b_buf track_buf bot_seg3  vref vss  driver
xi_seg4  seg4  vss vss vdd vdd  in_seg4  sky130_fd_sc_hd__inv_1
xd_seg4  in_seg4  track_b_buf track_buf bot_seg4  vref vss  driver
xi_seg5  seg5  vss vss vdd vdd  in_seg5  sky130_fd_sc_hd__inv_1
xd_seg5  in_seg5  track_b_buf track_buf bot_seg5  vref vss  driver
xi_seg6  seg6  vss vss vdd vdd  in_seg6  sky130_fd_sc_hd__inv_1
xd_seg6  in_seg6  track_b_buf track_buf bot_seg6  vref vss  driver
xi_seg7  seg7  vss vss vdd vdd  in_seg7  sky130_fd_sc_hd__inv_1
xd_seg7  in_seg7  track_b_buf track_buf bot_seg7  vref vss  driver
xi_seg8  seg8  vss vss vdd vdd  in_seg8  sky130_fd_sc_hd__inv_1
xd_seg8  in_seg8  track_b_buf track_buf bot_seg8  vref vss  driver
xi_seg9  seg9  vss vss vdd vdd  in_seg9  sky130_fd_sc_hd__inv_1
xd_seg9  in_seg9  track_b_buf track_buf bot_seg9  vref vss  driver
xi_seg10 seg10 vss vss vdd vdd  in_seg10 sky130_fd_sc_hd__inv_1
xd_seg10 in_seg10 track_b_buf track_buf bot_seg10 vref vss  driver
xi_seg11 seg11 vss vss vdd vdd  in_seg11 sky130_fd_sc_hd__inv_1
xd_seg11 in_seg11 track_b_buf track_buf bot_seg11 vref vss  driver
xi_seg12 seg12 vss vss vdd vdd  in_seg12 sky130_fd_sc_hd__inv_1
xd_seg12 in_seg12 track_b_buf track_buf bot_seg12 vref vss  driver
xi_seg13 seg13 vss vss vdd vdd  in_seg13 sky130_fd_sc_hd__inv_1
xd_seg13 in_seg13 track_b_buf track_buf bot_seg13 vref vss  driver
xi_seg14 seg14 vss vss vdd vdd  in_seg14 sky130_fd_sc_hd__inv_1
xd_seg14 in_seg14 track_b_buf track_buf bot_seg14 vref vss  driver
xi_b5    b5    vss vss vdd vdd  in_b5    sky130_fd_sc_hd__inv_1
xd_b5    in_b5    track_b_buf track_buf bot_b5    vref vss  driver
xi_b4    b4    vss vss vdd vdd  in_b4    sky130_fd_sc_hd__inv_1
xd_b4    in_b4    track_b_buf track_buf bot_b4    vref vss  driver
xi_sub3  sub3  vss vss vdd vdd  in_sub3  sky130_fd_sc_hd__inv_1
xd_sub3  in_sub3  vdd         vss       bot_sub3  vref vss  driver
xi_sub2  sub2  vss vss vdd vdd  in_sub2  sky130_fd_sc_hd__inv_1
xd_sub2  in_sub2  vdd         vss       bot_sub2  vref vss  driver
xi_sub1  sub1  vss vss vdd vdd  in_sub1  sky130_fd_sc_hd__inv_1
xd_sub1  in_sub1  vdd         vss       bot_sub1  vref vss  driver
xi_sub0  sub0  vss vss vdd vdd  in_sub0  sky130_fd_sc_hd__inv_1
xd_sub0  in_sub0  vdd         vss       bot_sub0  vref vss  driver

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
* track and track_b each fan out to 17 sampler gates and 17 driver enables
xb_track    track    vss vss vdd vdd  track_buf    sky130_fd_sc_hd__buf_4
xb_track_b  track_b  vss vss vdd vdd  track_b_buf  sky130_fd_sc_hd__buf_4
xb_reset    reset    vss vss vdd vdd  reset_buf    sky130_fd_sc_hd__buf_2
xb_reset_b  reset_b  vss vss vdd vdd  reset_b_buf  sky130_fd_sc_hd__buf_2
xb_clk      comp_clk vss vss vdd_clock vdd_clock  clk_buf      sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator and output buffers
* ----------------------------------------------------------------------------
xcomp   top vcm clk_buf outp outn vdd_comparator vss  comparator
xo_p    outp vss vss vdd vdd  comp     sky130_fd_sc_hd__buf_1
xo_n    outn vss vss vdd vdd  comp_n   sky130_fd_sc_hd__buf_1

.ends sar_analog
