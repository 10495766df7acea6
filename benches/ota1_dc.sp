ota1_dc testbench
* ---------------------------------------------------------------------------
* ota1_dc.sp  OTA1 DC gain over the output swing
* ---------------------------------------------------------------------------
* Each half is closed on itself through an inductor with an offset source, and
* sweeping the offset moves the output across the window while the OTA input
* carries only the error. The SC CMFB holds no DC path, so its steady state
* (output common mode equal to vcmo) is stood in for by a bench amplifier
* reaching the tail through a large inductor.

.include $ROOT/circuits/ota1.sp
.include $ROOT/circuits/bias.sp

.options reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda    vdda  0     {vdd}
Ibias   0     ibias 1u
Vib2    ib2s  0     0.9
Rib2    ib2s  ib2   10k
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias

* ---------------------------------------------------------------------------
* OTA1 with swept offset
* ---------------------------------------------------------------------------
Xdut    gn gp outp outn tail tail vcmo vbp vcp vcn vbn 0 vdda vdda 0 0 vdda 0 vdda vdda 0 ota1
Vsweep  sweep 0     0
Lfn     outn  fn    1e6
Exn     gn    fn    sweep 0  1
Lfp     outp  fp    1e6
Exp     gp    fp    sweep 0 -1
Ecm     tset  0     vol='v(vbn) + 10*((v(outp)+v(outn))/2 - v(vcmo))'
Lcm     tset  tail  1e6

* int2 input load and wiring
Csp     outp  0     0.62p
Csn     outn  0     0.62p

.control
set num_threads=1
dc Vsweep -0.175 0.175 2.5m

let vod = v(outp) - v(outn)
let vid = v(gn) - v(gp)
let gain = deriv(vod)/deriv(vid)

* least gain inside +-300 mV differential
let least = 1e12
let k = 0
while k < length(vod)
  if abs(vod[k]) <= 0.3
    if gain[k] < least
      let least = gain[k]
    end
  end
  let k = k + 1
end
let gain_db = 20*log10(least)
echo "gain_db = $&gain_db"
.endc
.end
