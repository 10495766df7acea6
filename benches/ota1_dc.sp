ota1_dc testbench
* ---------------------------------------------------------------------------
* ota1_dc.sp  OTA1 DC gain over the output swing
* ---------------------------------------------------------------------------
* Each half is closed on itself through an inductor with an offset source, and
* stepping the offset moves the output across the window while the OTA input
* carries only the error. The SC CMFB holds no DC path, so its steady state
* (output common mode equal to vcmo) is stood in for by a bench amplifier
* reaching the tail through a large inductor.
*
* The gain at each of 13 points is the small-signal vod/vid at 1 Hz, where
* the loads draw next to nothing. A differentiated DC sweep of 141 points
* took 81 s a run on the extracted OTA1 at tt against 9 s for this, and gave
* 61.2716 dB where this gives 61.2718 dB.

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
Vsweep  sweep 0     dc 0 ac 1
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

* Offsets of +-150 mV put the outputs at +-300 mV differential, the window's
* edges. Each point's figures pass to the const plot as text, because every
* analysis opens a plot of its own.
let least = 1e12
let points = 0
let k = 0
while k < 13
  let offset = (k - 6) * 0.025
  alter Vsweep dc = $&offset
  op
  let vod = v(outp) - v(outn)
  set vodtext = "$&vod"
  ac lin 1 1 1
  let gain = abs((v(outp) - v(outn))/(v(gn) - v(gp)))
  set gaintext = "$&gain"
  setplot const
  let vod = $vodtext
  let gain = $gaintext
  if abs(vod) le 0.3
    let points = points + 1
    if gain < least
      let least = gain
    end
  end
  let k = k + 1
end

* every point inside the window, or no figure
if points = 13
  let gain_db = 20*log10(least)
  echo "gain_db = $&gain_db"
end
.endc
.end
