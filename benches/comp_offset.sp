comp_offset
* ---------------------------------------------------------------------------
* comp_offset.sp  StrongARM input-referred offset by slow ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vss   vss 0 0

* ---------------------------------------------------------------------------
* Differential ramp about vcm
* ---------------------------------------------------------------------------
* -20 mV to +20 mV over 100 clock cycles, 0.4 mV a decision
vinp  srcp 0 pwl(0 {vcm-0.01}  4n {vcm-0.01}  804n {vcm+0.01})
vinn  srcn 0 pwl(0 {vcm+0.01}  4n {vcm+0.01}  804n {vcm-0.01})
rsp   srcp inp 1k
rsn   srcn inn 1k
* top-plate capacitance of the SAR array
cinp  inp 0 0.3p
cinn  inn 0 0.3p

* ---------------------------------------------------------------------------
* Clock through a kit driver
* ---------------------------------------------------------------------------
vck   cksrc 0 pulse(0 {vdd} 4n 0.3n 0.3n 3.7n 8n)
rck   cksrc ckin 1k
xck   ckin vss vss vdd vdd clk sky130_fd_sc_hd__buf_4

xdut  inp inn clk outp outn ready vdd vss strongarm

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
cop   outp  0 20f
con   outn  0 20f
crdy  ready 0 20f

.options klu
.tran 0.1n 808n

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* the first clock whose decision is outp marks the trip point
meas tran tflip when v(outp)=$&half rise=1 > /dev/null
let tedge = 4e-9 + 8e-9*floor((tflip - 4e-9)/8e-9)
* the trip lies between this edge and the one before
let offset_mv = -20 + 40*(tedge - 4e-9)/800e-9 - 0.2
echo "offset_mv = $&offset_mv"
.endc
.end
