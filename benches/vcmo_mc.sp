vcmo_mc testbench
* ---------------------------------------------------------------------------
* vcmo_mc.sp  vcmo and OTA1 headroom under mismatch
* ---------------------------------------------------------------------------
* Run with mismatch samples: vcmo comes from the replica in the bias block and
* the OTA1 stack is biased from it with the outputs at +-150 mV per side.
* The SC CMFB holds no DC path, so its steady state (output common mode equal
* to vcmo) is stood in for by a bench amplifier reaching the tail through a
* large inductor. Each half is closed on itself through an inductor with a
* 150 mV offset source, which puts its output 150 mV from vcmo.
*
* benches/headroom.py runs this deck: it takes the cells from the netlist under
* simulation and puts, in place of the marker line of the control block, the
* headroom lines of OTA1's devices found there.

.include $ROOT/circuits/ota1.sp
.include $ROOT/circuits/bias.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda    vdda  0     {vdd}
Ibias   0     ibias 1u
Vib2    ib2s  0     0.9
Rib2    ib2s  ib2   10k
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias

* ---------------------------------------------------------------------------
* OTA1 in phi2, held at +-150 mV
* ---------------------------------------------------------------------------
Xdut    gn gp outp outn tail tail vcmo vbp vcp vcn vbn 0 vdda vdda 0 0 vdda 0 vdda vdda 0 ota1
Lfn     outn  fn    1e6
Vxn     gn    fn    0.15
Lfp     outp  fp    1e6
Vxp     gp    fp    -0.15
Ecm     tset  0     vol='v(vbn) + 10*((v(outp)+v(outn))/2 - v(vcmo))'
Lcm     tset  tail  1e6

* int2 input load and wiring
Csp     outp  0     0.62p
Csn     outn  0     0.62p

.control
set num_threads=1
op

* Vds - Vdsat of every stacked device, both halves, each finger of a
* drawn device on its own (benches/headroom.py writes these lines)
@HEADROOM@
let headroom_mv = 1000*least
echo "headroom_mv = $&headroom_mv"
let vcmo_v = v(vcmo)
echo "vcmo_v = $&vcmo_v"
.endc
.end
