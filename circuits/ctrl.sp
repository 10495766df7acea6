* ---------------------------------------------------------------------------
* ctrl.sp  Co-simulated conversion control with its output buffers
* ---------------------------------------------------------------------------
* zoom_ctrl runs in Icarus through d_cosim. Its image is built with
*   iverilog -g2012 -o build/rtl/zoom_ctrl.vvp rtl/zoom_ctrl.sv
* d_cosim takes the vectors in order of declaration, top bit first.
*
* ctrl_core is the logic with the buffers of the SAR loop (go and the trial
* bits); its other outputs are the logic's own pins. ctrl adds the line
* buffers that drive the DAC's unit gating, the integrators' reset and the
* IP's code outputs. Benches without those loads (the SAR alone, the coarse
* path) use ctrl_core.

.subckt ctrl_core clk rst_n phi2 ready cmp fine go d4 d3 d2 d1 d0
+ bsel0 bsel1 bsel2 bsel3 bsel4 bsel5 bsel6 bsel7 bsel8 bsel9 bsel10 bsel11 bsel12 bsel13 bsel14
+ bsel15 bsel16 bsel17 bsel18 bsel19 bsel20 bsel21 bsel22 bsel23 bsel24 bsel25 bsel26 bsel27
+ bsel28 bsel29 bsel30 bk4 bk3 bk2 bk1 bk0 bbs bdout4 bdout3 bdout2 bdout1 bdout0 blate brst brstb
+ bpre bpreb vddd vssd

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
* One threshold at half supply, so no input is ever unknown to the logic.
* The 0.3 ns delay stands in for the synthesised gates from ready to go.
ain [fine cmp ready phi2 rst_n clk] [lfine lcmp lready lphi2 lrst_n lclk] ctrl_in
.model ctrl_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=0.3n fall_delay=0.3n)

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
alogic [lfine lcmp lready lphi2 lrst_n lclk]
+ [lsel30 lsel29 lsel28 lsel27 lsel26 lsel25 lsel24 lsel23 lsel22 lsel21
+ lsel20 lsel19 lsel18 lsel17 lsel16 lsel15 lsel14 lsel13 lsel12 lsel11 lsel10
+ lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0 lpreb lpre lrstb lrst llate
+ ldout4 ldout3 ldout2 ldout1 ldout0 lbs lk4 lk3 lk2 lk1 lk0 lgo ld4 ld3 ld2
+ ld1 ld0] null zoom_ctrl
.model zoom_ctrl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/zoom_ctrl.vvp"]

* ---------------------------------------------------------------------------
* Output bridges
* ---------------------------------------------------------------------------
aout [lsel30 lsel29 lsel28 lsel27 lsel26 lsel25 lsel24 lsel23 lsel22 lsel21
+ lsel20 lsel19 lsel18 lsel17 lsel16 lsel15 lsel14 lsel13 lsel12 lsel11 lsel10
+ lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0 lpreb lpre lrstb lrst llate
+ ldout4 ldout3 ldout2 ldout1 ldout0 lbs lk4 lk3 lk2 lk1 lk0 lgo ld4 ld3 ld2
+ ld1 ld0]
+ [bsel30 bsel29 bsel28 bsel27 bsel26 bsel25 bsel24 bsel23 bsel22 bsel21
+ bsel20 bsel19 bsel18 bsel17 bsel16 bsel15 bsel14 bsel13 bsel12 bsel11 bsel10
+ bsel9 bsel8 bsel7 bsel6 bsel5 bsel4 bsel3 bsel2 bsel1 bsel0 bpreb bpre brstb brst blate
+ bdout4 bdout3 bdout2 bdout1 bdout0 bbs bk4 bk3 bk2 bk1 bk0 bgo bd4 bd3 bd2
+ bd1 bd0] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=0.2n t_fall=0.2n)

* ---------------------------------------------------------------------------
* SAR loop buffers
* ---------------------------------------------------------------------------
* 2-finger buffers: the SAR path, which must switch within the 20 ns bit cycle
xbgo     bgo     go     vddd vssd drv_buf fingers=2
xbd4     bd4     d4     vddd vssd drv_buf fingers=2
xbd3     bd3     d3     vddd vssd drv_buf fingers=2
xbd2     bd2     d2     vddd vssd drv_buf fingers=2
xbd1     bd1     d1     vddd vssd drv_buf fingers=2
xbd0     bd0     d0     vddd vssd drv_buf fingers=2

.ends ctrl_core

* ---------------------------------------------------------------------------
* Conversion control with its line buffers
* ---------------------------------------------------------------------------
.subckt ctrl clk rst_n phi2 ready cmp fine go d4 d3 d2 d1 d0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 k4 k3 k2 k1 k0 bs dout4 dout3 dout2 dout1 dout0 late rst rstb
+ pre preb vddd vssd

xcore clk rst_n phi2 ready cmp fine go d4 d3 d2 d1 d0
+ bsel0 bsel1 bsel2 bsel3 bsel4 bsel5 bsel6 bsel7 bsel8 bsel9 bsel10 bsel11 bsel12 bsel13 bsel14
+ bsel15 bsel16 bsel17 bsel18 bsel19 bsel20 bsel21 bsel22 bsel23 bsel24 bsel25 bsel26 bsel27
+ bsel28 bsel29 bsel30 bk4 bk3 bk2 bk1 bk0 bbs bdout4 bdout3 bdout2 bdout1 bdout0 blate brst brstb
+ bpre bpreb vddd vssd ctrl_core

* ---------------------------------------------------------------------------
* Line buffers
* ---------------------------------------------------------------------------
* 4-finger buffers: rst and rstb fan out to every integrator and CMFB switch
xbrst    brst    rst    vddd vssd drv_buf fingers=4
xbrstb   brstb   rstb   vddd vssd drv_buf fingers=4
* 2-finger buffers: pre and preb reach only OTA1's CMFB switches
xbpre    bpre    pre    vddd vssd drv_buf fingers=2
xbpreb   bpreb   preb   vddd vssd drv_buf fingers=2
* buf_1: one unit's gating per sel line, and the code outputs
xbsel0   bsel0   vssd vssd vddd vddd sel0   sky130_fd_sc_hd__buf_1
xbsel1   bsel1   vssd vssd vddd vddd sel1   sky130_fd_sc_hd__buf_1
xbsel2   bsel2   vssd vssd vddd vddd sel2   sky130_fd_sc_hd__buf_1
xbsel3   bsel3   vssd vssd vddd vddd sel3   sky130_fd_sc_hd__buf_1
xbsel4   bsel4   vssd vssd vddd vddd sel4   sky130_fd_sc_hd__buf_1
xbsel5   bsel5   vssd vssd vddd vddd sel5   sky130_fd_sc_hd__buf_1
xbsel6   bsel6   vssd vssd vddd vddd sel6   sky130_fd_sc_hd__buf_1
xbsel7   bsel7   vssd vssd vddd vddd sel7   sky130_fd_sc_hd__buf_1
xbsel8   bsel8   vssd vssd vddd vddd sel8   sky130_fd_sc_hd__buf_1
xbsel9   bsel9   vssd vssd vddd vddd sel9   sky130_fd_sc_hd__buf_1
xbsel10  bsel10  vssd vssd vddd vddd sel10  sky130_fd_sc_hd__buf_1
xbsel11  bsel11  vssd vssd vddd vddd sel11  sky130_fd_sc_hd__buf_1
xbsel12  bsel12  vssd vssd vddd vddd sel12  sky130_fd_sc_hd__buf_1
xbsel13  bsel13  vssd vssd vddd vddd sel13  sky130_fd_sc_hd__buf_1
xbsel14  bsel14  vssd vssd vddd vddd sel14  sky130_fd_sc_hd__buf_1
xbsel15  bsel15  vssd vssd vddd vddd sel15  sky130_fd_sc_hd__buf_1
xbsel16  bsel16  vssd vssd vddd vddd sel16  sky130_fd_sc_hd__buf_1
xbsel17  bsel17  vssd vssd vddd vddd sel17  sky130_fd_sc_hd__buf_1
xbsel18  bsel18  vssd vssd vddd vddd sel18  sky130_fd_sc_hd__buf_1
xbsel19  bsel19  vssd vssd vddd vddd sel19  sky130_fd_sc_hd__buf_1
xbsel20  bsel20  vssd vssd vddd vddd sel20  sky130_fd_sc_hd__buf_1
xbsel21  bsel21  vssd vssd vddd vddd sel21  sky130_fd_sc_hd__buf_1
xbsel22  bsel22  vssd vssd vddd vddd sel22  sky130_fd_sc_hd__buf_1
xbsel23  bsel23  vssd vssd vddd vddd sel23  sky130_fd_sc_hd__buf_1
xbsel24  bsel24  vssd vssd vddd vddd sel24  sky130_fd_sc_hd__buf_1
xbsel25  bsel25  vssd vssd vddd vddd sel25  sky130_fd_sc_hd__buf_1
xbsel26  bsel26  vssd vssd vddd vddd sel26  sky130_fd_sc_hd__buf_1
xbsel27  bsel27  vssd vssd vddd vddd sel27  sky130_fd_sc_hd__buf_1
xbsel28  bsel28  vssd vssd vddd vddd sel28  sky130_fd_sc_hd__buf_1
xbsel29  bsel29  vssd vssd vddd vddd sel29  sky130_fd_sc_hd__buf_1
xbsel30  bsel30  vssd vssd vddd vddd sel30  sky130_fd_sc_hd__buf_1
xbk4     bk4     vssd vssd vddd vddd k4     sky130_fd_sc_hd__buf_1
xbk3     bk3     vssd vssd vddd vddd k3     sky130_fd_sc_hd__buf_1
xbk2     bk2     vssd vssd vddd vddd k2     sky130_fd_sc_hd__buf_1
xbk1     bk1     vssd vssd vddd vddd k1     sky130_fd_sc_hd__buf_1
xbk0     bk0     vssd vssd vddd vddd k0     sky130_fd_sc_hd__buf_1
xbbs     bbs     vssd vssd vddd vddd bs     sky130_fd_sc_hd__buf_1
xbdout4  bdout4  vssd vssd vddd vddd dout4  sky130_fd_sc_hd__buf_1
xbdout3  bdout3  vssd vssd vddd vddd dout3  sky130_fd_sc_hd__buf_1
xbdout2  bdout2  vssd vssd vddd vddd dout2  sky130_fd_sc_hd__buf_1
xbdout1  bdout1  vssd vssd vddd vddd dout1  sky130_fd_sc_hd__buf_1
xbdout0  bdout0  vssd vssd vddd vddd dout0  sky130_fd_sc_hd__buf_1
xblate   blate   vssd vssd vddd vddd late   sky130_fd_sc_hd__buf_1


.ends ctrl
