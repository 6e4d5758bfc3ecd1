* ============================================================================
* clockgen.spice: phases, strobe, DAC select and reset synchronizer
* ============================================================================

.subckt clockgen clk rst d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+ reset resetb vdd vss

* Every NMOS wider than 0.7 um is drawn in fingers under 0.7 um, because a
* single finger that wide at L = 0.15 um converges badly at ff and -40 C
* whenever its gate switches (about 270 time points a clock cycle). The 2 um
* drivers take 3 fingers, since 4 give a negative Pclm at ss. The 0.7 um
* pre-drivers stay whole, since two fingers would be under the minimum width.

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------

Xclk_in_p      clk_b     clk       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94   $ 2:1, squares the pad edge
Xclk_in_n      clk_b     clk       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ 2:1, 2 fingers
Xclk_buf_p     clk_t     clk_b     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94   $ 2:1
Xclk_buf_n     clk_t     clk_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ 2:1, 2 fingers

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------

* set1 = nor(clk_b, fb2)
Xnor1_pa       nor1_s    clk_b     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair, wider to match the pull-down
Xnor1_pb       set1      fb2       nor1_s   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair
Xnor1_na       set1      clk_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xnor1_nb       set1      fb2       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* set2 = nor(clk_t, fb1)
Xnor2_pa       nor2_s    clk_t     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair, wider to match the pull-down
Xnor2_pb       set2      fb1       nor2_s   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair
Xnor2_na       set2      clk_t     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xnor2_nb       set2      fb1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* fanout buffers
Xlead1_p       lead1_b   set1      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ drives pass gate, pre-driver, delay line
Xlead1_n       lead1_b   set1      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xlead2_p       lead2_b   set2      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ same
Xlead2_n       lead2_b   set2      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------

* true and complement drivers
Xph1_pass_n    lead1_b   vdd       ph1_tb   vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on, stands in for the pre-driver delay
Xph1_pass_p    lead1_b   vss       ph1_tb   vdd  sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on
Xph1_pre_p     ph1_t     lead1_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38   $ tuned against the pass gate
Xph1_pre_n     ph1_t     lead1_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98   $ tuned against the pass gate
Xph1_drv_p     ph1       ph1_tb    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ about 1 ns edges into 250 fF
Xph1_drv_n     ph1       ph1_tb    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ same, 3 fingers
Xph1_drvb_p    ph1b      ph1_t     vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ matches ph1_drv
Xph1_drvb_n    ph1b      ph1_t     vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ matches ph1_drv, 3 fingers

* delay to the delayed phase
* Long-channel stages set the 2 ns falling lag. The two short stages square
* the edge before the driver pair, otherwise the complement leads by 0.3 ns
* at ss.
Xdly1_1_p      dly1_1    lead1_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.85 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the lag
Xdly1_1_n      dly1_1    lead1_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xdly1_2_p      dly1_2    dly1_1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.85 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the lag
Xdly1_2_n      dly1_2    dly1_1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xdlyd1_sq_p    dlyd1     dly1_2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ squares the edge
Xdlyd1_sq_n    dlyd1     dly1_2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xdlyd1_buf_p   dlyd1_b   dlyd1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xdlyd1_buf_n   dlyd1_b   dlyd1     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* true and complement drivers
Xph1d_pass_n   dlyd1_b   vdd       ph1d_tb  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on, stands in for the pre-driver delay
Xph1d_pass_p   dlyd1_b   vss       ph1d_tb  vdd  sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on
Xph1d_pre_p    ph1d_t    dlyd1_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38   $ tuned against the pass gate
Xph1d_pre_n    ph1d_t    dlyd1_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98   $ tuned against the pass gate
Xph1d_drv_p    ph1d      ph1d_tb   vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ about 1 ns edges into 250 fF
Xph1d_drv_n    ph1d      ph1d_tb   vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ same, 3 fingers
Xph1d_drvb_p   ph1db     ph1d_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ matches ph1d_drv
Xph1d_drvb_n   ph1db     ph1d_t    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ matches ph1d_drv, 3 fingers

* delay to the latch feedback
* Taken after the delayed phase, so the other phase rises about 5 ns after
* this delayed phase falls.
Xgap1_1_p      gap1_1    dlyd1_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap1_1_n      gap1_1    dlyd1_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xgap1_2_p      gap1_2    gap1_1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap1_2_n      gap1_2    gap1_1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xgap1_3_p      gap1_3    gap1_2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap1_3_n      gap1_3    gap1_2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xgap1_4_p      gap1_4    gap1_3    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap1_4_n      gap1_4    gap1_3    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xfb1_sq_p      fb1       gap1_4    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ squares the edge into the NOR
Xfb1_sq_n      fb1       gap1_4    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------

* true and complement drivers
Xph2_pass_n    lead2_b   vdd       ph2_tb   vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on, stands in for the pre-driver delay
Xph2_pass_p    lead2_b   vss       ph2_tb   vdd  sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on
Xph2_pre_p     ph2_t     lead2_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38   $ tuned against the pass gate
Xph2_pre_n     ph2_t     lead2_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98   $ tuned against the pass gate
Xph2_drv_p     ph2       ph2_tb    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ about 1 ns edges into 250 fF
Xph2_drv_n     ph2       ph2_tb    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ same, 3 fingers
Xph2_drvb_p    ph2b      ph2_t     vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ matches ph2_drv
Xph2_drvb_n    ph2b      ph2_t     vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ matches ph2_drv, 3 fingers

* delay to the delayed phase
Xdly2_1_p      dly2_1    lead2_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.85 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the lag
Xdly2_1_n      dly2_1    lead2_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xdly2_2_p      dly2_2    dly2_1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.85 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the lag
Xdly2_2_n      dly2_2    dly2_1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xdlyd2_sq_p    dlyd2     dly2_2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ squares the edge
Xdlyd2_sq_n    dlyd2     dly2_2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xdlyd2_buf_p   dlyd2_b   dlyd2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xdlyd2_buf_n   dlyd2_b   dlyd2     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* true and complement drivers
Xph2d_pass_n   dlyd2_b   vdd       ph2d_tb  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on, stands in for the pre-driver delay
Xph2d_pass_p   dlyd2_b   vss       ph2d_tb  vdd  sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78   $ always on
Xph2d_pre_p    ph2d_t    dlyd2_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38   $ tuned against the pass gate
Xph2d_pre_n    ph2d_t    dlyd2_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98   $ tuned against the pass gate
Xph2d_drv_p    ph2d      ph2d_tb   vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ about 1 ns edges into 250 fF
Xph2d_drv_n    ph2d      ph2d_tb   vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ same, 3 fingers
Xph2d_drvb_p   ph2db     ph2d_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ matches ph2d_drv
Xph2d_drvb_n   ph2db     ph2d_t    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ matches ph2d_drv, 3 fingers

* delay to the latch feedback
Xgap2_1_p      gap2_1    dlyd2_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap2_1_n      gap2_1    dlyd2_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xgap2_2_p      gap2_2    gap2_1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap2_2_n      gap2_2    gap2_1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xgap2_3_p      gap2_3    gap2_2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap2_3_n      gap2_3    gap2_2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xgap2_4_p      gap2_4    gap2_3    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.75 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, sets the gap
Xgap2_4_n      gap2_4    gap2_3    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xfb2_sq_p      fb2       gap2_4    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ squares the edge into the NOR
Xfb2_sq_n      fb2       gap2_4    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------

* strobe = not ph1, taken from the ph1 pin so that it rises after ph1 falls
Xstb_in_p      stb_1     ph1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ weak, low trip point
Xstb_in_n      stb_1     ph1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xstb_mid_p     stb_2     stb_1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ 2:1
Xstb_mid_n     stb_2     stb_1     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xstb_drv_p     strobe    stb_2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94   $ comparator tail and precharge gates
Xstb_drv_n     strobe    stb_2     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ same, 2 fingers

* ----------------------------------------------------------------------------
* DAC select
* ----------------------------------------------------------------------------

* Each select also needs the other comparator output low, so a d/db overlap
* during a hold latch transition turns both selects off, never both on.
* The window is the AND of dlyd2, which falls one stage ahead of ph2d, and
* ph2d_t, which rises with ph2d, so the selects sit inside ph2d at both ends.
Xd_inv_p       d_b       d         vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1, light load on d
Xd_inv_n       d_b       d         vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xdb_inv_p      db_b      db        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1, light load on db
Xdb_inv_n      db_b      db        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* selp_x = nand(d, db_b, dlyd2, ph2d_t)
Xselp_g_pa     selp_x    d         vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xselp_g_pb     selp_x    db_b      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xselp_g_pc     selp_x    dlyd2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ doubled, sets the early fall
Xselp_g_pd     selp_x    ph2d_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xselp_g_na     selp_x    ph2d_t    selp_s1  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers
Xselp_g_nb     selp_s1   dlyd2     selp_s2  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers
Xselp_g_nc     selp_s2   d         selp_s3  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers
Xselp_g_nd     selp_s3   db_b      vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers

* true and complement drivers
Xselp_pass_n   selp_x    vdd       selp_tb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ always on, matches the pre-driver
Xselp_pass_p   selp_x    vss       selp_tb  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ always on
Xselp_pre_p    selp_t    selp_x    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xselp_pre_n    selp_t    selp_x    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xselp_drv_p    selp      selp_tb   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ about 1 ns edges into 100 fF
Xselp_drv_n    selp      selp_tb   vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ same, 2 fingers
Xselp_drvb_p   selpb     selp_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ matches selp_drv
Xselp_drvb_n   selpb     selp_t    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ matches selp_drv, 2 fingers

* seln_x = nand(db, d_b, dlyd2, ph2d_t)
Xseln_g_pa     seln_x    db        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xseln_g_pb     seln_x    d_b       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xseln_g_pc     seln_x    dlyd2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ doubled, sets the early fall
Xseln_g_pd     seln_x    ph2d_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xseln_g_na     seln_x    ph2d_t    seln_s1  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers
Xseln_g_nb     seln_s1   dlyd2     seln_s2  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers
Xseln_g_nc     seln_s2   db        seln_s3  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers
Xseln_g_nd     seln_s3   d_b       vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ stack of four, 2 fingers

* true and complement drivers
Xseln_pass_n   seln_x    vdd       seln_tb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ always on, matches the pre-driver
Xseln_pass_p   seln_x    vss       seln_tb  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ always on
Xseln_pre_p    seln_t    seln_x    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xseln_pre_n    seln_t    seln_x    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xseln_drv_p    seln      seln_tb   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ about 1 ns edges into 100 fF
Xseln_drv_n    seln      seln_tb   vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ same, 2 fingers
Xseln_drvb_p   selnb     seln_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ matches seln_drv
Xseln_drvb_n   selnb     seln_t    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ matches seln_drv, 2 fingers

* ----------------------------------------------------------------------------
* Reset synchronizer
* ----------------------------------------------------------------------------

* Two rising-edge flops with asynchronous set. RST sets both at once, so the
* integrator reset needs no clock while the supply ramps. The release reaches
* reset on the second rising CLK edge after RST falls. The feedback inverters
* and keepers are 1/2 um, because with minimum devices both master latches
* flipped together once, 7 ns after a rising edge in the middle of a run,
* and set the integrator reset for a whole cycle.

* own clock and RST buffers, to keep the non-overlap latch timing as it was
Xsclk_b_p      sclk_b    clk       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xsclk_b_n      sclk_b    clk       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xsclk_p        sclk      sclk_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xsclk_n        sclk      sclk_b    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xrst_b_p       rst_b     rst       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xrst_b_n       rst_b     rst       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xrst_t_p       rst_t     rst_b     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xrst_t_n       rst_t     rst_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum

* flop 1, master transparent while CLK is low
Xf1_min_n      f1_m1     sclk_b    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf1_min_p      f1_m1     sclk      vss      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf1_mnor_pa    f1_ms     f1_m1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair
Xf1_mnor_pb    f1_m2     rst_t     f1_ms    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair
Xf1_mnor_na    f1_m2     f1_m1     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf1_mnor_nb    f1_m2     rst_t     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum, set
Xf1_mfb_p      f1_mf     f1_m2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum, feedback
Xf1_mfb_n      f1_mf     f1_m2     vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, feedback, 2 fingers
Xf1_mkeep_n    f1_m1     sclk      f1_mf    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, 2 fingers
Xf1_mkeep_p    f1_m1     sclk_b    f1_mf    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum

* flop 1, slave transparent while CLK is high
Xf1_sin_n      f1_s1     sclk      f1_m2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf1_sin_p      f1_s1     sclk_b    f1_m2    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf1_snand_pa   sync1     f1_s1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xf1_snand_pb   sync1     rst_b     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1, set
Xf1_snand_na   sync1     f1_s1     f1_ns    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ doubled for the stack, 2 fingers
Xf1_snand_nb   f1_ns     rst_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ doubled for the stack, 2 fingers
Xf1_sfb_p      f1_sf     sync1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum, feedback
Xf1_sfb_n      f1_sf     sync1     vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, feedback, 2 fingers
Xf1_skeep_n    f1_s1     sclk_b    f1_sf    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, 2 fingers
Xf1_skeep_p    f1_s1     sclk      f1_sf    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum

* Two long-channel stages delay sync1 by about 2 ns into flop 2, far more than
* the skew between sclk and sclk_b, so that flop 2 never takes the new value
* on the same edge.
Xhold1_p       hold1     sync1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.85 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, hold margin
Xhold1_n       hold1     sync1     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel
Xhold2_p       sync1_d   hold1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1.85 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ long channel, hold margin
Xhold2_n       sync1_d   hold1     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ long channel

* flop 2, master transparent while CLK is low
Xf2_min_n      f2_m1     sclk_b    sync1_d  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf2_min_p      f2_m1     sclk      sync1_d  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf2_mnor_pa    f2_ms     f2_m1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair
Xf2_mnor_pb    f2_m2     rst_t     f2_ms    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ series pair
Xf2_mnor_na    f2_m2     f2_m1     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf2_mnor_nb    f2_m2     rst_t     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum, set
Xf2_mfb_p      f2_mf     f2_m2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum, feedback
Xf2_mfb_n      f2_mf     f2_m2     vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, feedback, 2 fingers
Xf2_mkeep_n    f2_m1     sclk      f2_mf    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, 2 fingers
Xf2_mkeep_p    f2_m1     sclk_b    f2_mf    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum

* flop 2, slave transparent while CLK is high
Xf2_sin_n      f2_s1     sclk      f2_m2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf2_sin_p      f2_s1     sclk_b    f2_m2    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xf2_snand_pa   sync2     f2_s1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xf2_snand_pb   sync2     rst_b     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1, set
Xf2_snand_na   sync2     f2_s1     f2_ns    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ doubled for the stack, 2 fingers
Xf2_snand_nb   f2_ns     rst_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ doubled for the stack, 2 fingers
Xf2_sfb_p      f2_sf     sync2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum, feedback
Xf2_sfb_n      f2_sf     sync2     vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, feedback, 2 fingers
Xf2_skeep_n    f2_s1     sclk_b    f2_sf    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ minimum, 2 fingers
Xf2_skeep_p    f2_s1     sclk      f2_sf    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ minimum

* reset drivers, about 1 ns edges into the switch gates of both integrators
Xrsd_p         rsd       sync2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xrsd_n         rsd       sync2     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xreset_drv_p   reset     rsd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ NMOS gates and the comparator
Xreset_drv_n   reset     rsd       vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=2 as=0.29  ad=0.29  ps=2.58 pd=2.58   $ same, 2 fingers
Xresetb_pre_p  rsb       sync2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ matches rsd
Xresetb_pre_n  rsb       sync2     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xresetb_buf_p  rsbb      rsb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26   $ minimum 2:1
Xresetb_buf_n  rsbb      rsb       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ minimum
Xresetb_drv_p  resetb    rsbb      vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58   $ wider PMOS gates of the switches
Xresetb_drv_n  resetb    rsbb      vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=3 as=0.58  ad=0.58  ps=4.58 pd=4.58   $ same, 3 fingers

* ----------------------------------------------------------------------------
* Wire loads (estimated)
* ----------------------------------------------------------------------------

Cw_clk_b       clk_b     vss  2f
Cw_clk_t       clk_t     vss  2f
Cw_nor1_s      nor1_s    vss  0.5f
Cw_nor2_s      nor2_s    vss  0.5f
Cw_set1        set1      vss  2f
Cw_set2        set2      vss  2f
Cw_lead1_b     lead1_b   vss  2f
Cw_lead2_b     lead2_b   vss  2f
Cw_ph1_tb      ph1_tb    vss  1f
Cw_ph1_t       ph1_t     vss  1f
Cw_dly1_1      dly1_1    vss  1f
Cw_dly1_2      dly1_2    vss  1f
Cw_dlyd1       dlyd1     vss  1f
Cw_dlyd1_b     dlyd1_b   vss  2f
Cw_ph1d_tb     ph1d_tb   vss  1f
Cw_ph1d_t      ph1d_t    vss  1f
Cw_gap1_1      gap1_1    vss  1f
Cw_gap1_2      gap1_2    vss  1f
Cw_gap1_3      gap1_3    vss  1f
Cw_gap1_4      gap1_4    vss  1f
Cw_fb1         fb1       vss  2f
Cw_ph2_tb      ph2_tb    vss  1f
Cw_ph2_t       ph2_t     vss  1f
Cw_dly2_1      dly2_1    vss  1f
Cw_dly2_2      dly2_2    vss  1f
Cw_dlyd2       dlyd2     vss  1f
Cw_dlyd2_b     dlyd2_b   vss  2f
Cw_ph2d_tb     ph2d_tb   vss  1f
Cw_ph2d_t      ph2d_t    vss  1f
Cw_gap2_1      gap2_1    vss  1f
Cw_gap2_2      gap2_2    vss  1f
Cw_gap2_3      gap2_3    vss  1f
Cw_gap2_4      gap2_4    vss  1f
Cw_fb2         fb2       vss  2f
Cw_stb_1       stb_1     vss  1f
Cw_stb_2       stb_2     vss  1f
Cw_strobe      strobe    vss  3f
Cw_d_b         d_b       vss  1f
Cw_db_b        db_b      vss  1f
Cw_selp_x      selp_x    vss  1f
Cw_selp_s1     selp_s1   vss  0.5f
Cw_selp_s2     selp_s2   vss  0.5f
Cw_selp_s3     selp_s3   vss  0.5f
Cw_selp_tb     selp_tb   vss  1f
Cw_selp_t      selp_t    vss  1f
Cw_seln_x      seln_x    vss  1f
Cw_seln_s1     seln_s1   vss  0.5f
Cw_seln_s2     seln_s2   vss  0.5f
Cw_seln_s3     seln_s3   vss  0.5f
Cw_seln_tb     seln_tb   vss  1f
Cw_seln_t      seln_t    vss  1f

Cw_sclk_b      sclk_b    vss  1f
Cw_sclk        sclk      vss  2f
Cw_rst_b       rst_b     vss  1f
Cw_rst_t       rst_t     vss  2f
Cw_f1_m1       f1_m1     vss  0.5f
Cw_f1_m2       f1_m2     vss  0.5f
Cw_f1_s1       f1_s1     vss  0.5f
Cw_sync1       sync1     vss  1f
Cw_hold1       hold1     vss  1f
Cw_sync1_d     sync1_d   vss  1f
Cw_f2_m1       f2_m1     vss  0.5f
Cw_f2_m2       f2_m2     vss  0.5f
Cw_f2_s1       f2_s1     vss  0.5f
Cw_sync2       sync2     vss  1f
Cw_rsd         rsd       vss  1f
Cw_rsb         rsb       vss  1f
Cw_rsbb        rsbb      vss  1f

.ends clockgen
