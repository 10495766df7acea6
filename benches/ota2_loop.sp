ota2_loop
* ---------------------------------------------------------------------------
* ota2_loop.sp  OTA2 differential loop gain in the int2 feedback
* ---------------------------------------------------------------------------
* The int2 network is rebuilt around ota2 with the same capacitors, switches
* and comparator load, because the loop must be broken at OTA2's outputs.
.include $ROOT/circuits/fine.sp

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vssa  vssa 0 0
vddd  vddd 0 {vddd}
vssd  vssd 0 0
vvcm  vcmsrc 0 {vcm}
rvcm  vcmsrc vcm 1k
cvcm  vcm 0 1p
* vcmo as the bias block's replica gives it, decoupled there
vvcmo vcmosrc 0 0.75
rvcmo vcmosrc vcmo 1k
cvcmo vcmo 0 1p
iib2  ib2 0 1u

* ---------------------------------------------------------------------------
* OTA1 outputs at rest
* ---------------------------------------------------------------------------
vin1  in1src 0 0.75
rin1p in1src in1p 1k
rin1n in1src in1n 1k

* ---------------------------------------------------------------------------
* Held phase levels
* ---------------------------------------------------------------------------
vp1   p1src  0 {vddd}
vp1b  p1bsrc 0 0
vp2   p2src  0 0
vp2b  p2bsrc 0 {vddd}
rp1   p1src  phi1  1k
rp1b  p1bsrc phi1b 1k
rp2   p2src  phi2  1k
rp2b  p2bsrc phi2b 1k
vp2e  p2esrc 0 0
vp2eb p2ebsrc 0 {vddd}
rp2e  p2esrc  phi2e  1k
rp2eb p2ebsrc phi2eb 1k
vrst  rst  0 0
vrstb rstb 0 {vddd}

* ---------------------------------------------------------------------------
* OTA2 and loop probes
* ---------------------------------------------------------------------------
xota  sa sb oap oan cm cm vcm ib2 phi1 phi1b phi2 phi2b rst rstb vdda vssa ota2
vprp  outp oap dc 0 ac 0
vprn  outn oan dc 0 ac 0
iprp  0 outp dc 0 ac 0
iprn  0 outn dc 0 ac 0

* ---------------------------------------------------------------------------
* int2 network as in int2.sp
* ---------------------------------------------------------------------------
xcip  sa    outn  sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xcin  sb    outp  sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xcap  in1p  sa    sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcan  in1n  sb    sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcsp  lp    rp    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcsn  ln    rn    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

xslpn lp   phi2  in1p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslpp lp   phi2b in1p vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpn rp   phi2e vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpp rp   phi2eb vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslnn ln   phi2  in1n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslnp ln   phi2b in1n vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnn rn   phi2e vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnp rn   phi2eb vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlpn lp   phi1  vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlpp lp   phi1b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrpn rp   phi1  sb   vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrpp rp   phi1b sb   vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlnn ln   phi1  vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlnp ln   phi1b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrnn rn   phi1  sa   vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrnp rn   phi1b sa   vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrsan sa   rst   vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsap sa   rstb  vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsbn sb   rst   vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsbp sb   rstb  vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xropn outp rst   vcm  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xropp outp rstb  vcm  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xronn outn rst   vcm  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xronp outn rstb  vcm  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cwop  outp 0 5f
cwon  outn 0 5f
cwsa  sa   0 3f
cwsb  sb   0 3f

* ---------------------------------------------------------------------------
* comp_fine with its sampling pair on the outputs, in reset
* ---------------------------------------------------------------------------
vckf  ckf 0 0
xfine outp outn ckf phi2e phi2eb fop fon frdy vddd vssd fine
cfop  fop  0 20f
cfon  fon  0 20f
cfrdy frdy 0 20f

* ---------------------------------------------------------------------------
* DC anchors
* ---------------------------------------------------------------------------
* The summing nodes and the CMFB node hold only capacitors. 1 GOhm ties set
* their operating point and vanish above a few kHz. vset is searched so that
* the output common mode sits at vcm, as the switched CMFB leaves it.
rsa   sa ina 1G
rsb   sb inb 1G
vina  ina vcmo 0
vinb  inb vcmo 0
vset  cmset 0 0.6
rset  cmset cm 1G

.control
set num_threads=1
setplot const
let vdl = 0
let vx1 = 0
let iv1 = 0
let pm0 = 0
let pm1 = 0
let ph = 0
op
let const.vdl = v(vddd)
setplot const

* phi1 held (Csam2 on the summing node), then phi2 held
while ph < 2
  if ph eq 1
    alter vp1  dc = 0
    alter vp1b dc = $&const.vdl
    alter vp2  dc = $&const.vdl
    alter vp2b dc = 0
    alter vp2e  dc = $&const.vdl
    alter vp2eb dc = 0
  end
  * operating point with the output common mode at vcm
  let lo = 0.2
  let hi = 1.4
  let k = 0
  while k < 36
    let mid = (lo + hi)/2
    alter vset dc = $&mid
    op
    if (v(outp) + v(outn))/2 > v(vcm)
      let const.lo = const.mid
    else
      let const.hi = const.mid
    end
    setplot const
    let k = k + 1
  end

  * Tian's double injection, antisymmetric on the two outputs so that only
  * the differential loop is excited
  alter vprp acmag = 1
  alter vprn acmag = 1
  alter vprn acphase = 180
  alter iprp acmag = 0
  alter iprn acmag = 0
  ac dec 20 1 10g
  let const.vx1 = v(outp)
  let const.iv1 = i(vprp)

  alter vprp acmag = 0
  alter vprn acmag = 0
  alter iprp acmag = 1
  alter iprn acmag = 1
  alter iprn acphase = 180
  ac dec 20 1 10g
  let vx2 = v(outp)
  let iv2 = i(vprp)
  let loop = -1/(1 - 1/(2*(const.iv1*vx2 - const.vx1*iv2) + const.vx1 + iv2))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fu when loopdb=0 fall=1 > /dev/null
  meas ac phu find loopph at=fu > /dev/null
  let dc0 = loopdb[0]
  echo "phase $&const.ph: loop gain $&dc0 dB at 1 Hz, crossover $&fu Hz, phase $&phu deg"
  if const.ph eq 0
    let const.pm0 = 180 + phu
  else
    let const.pm1 = 180 + phu
  end
  alter iprp acmag = 0
  alter iprn acmag = 0
  setplot const
  let ph = ph + 1
end

let pm_deg = min(pm0, pm1)
echo "pm_deg = $&pm_deg"

* ---------------------------------------------------------------------------
* Open-loop gain at 0 and +-600 mV differential output
* ---------------------------------------------------------------------------
* The input is searched for six output levels, and the gain is the slope
* over the last 50 mV at each end and about zero. The common mode is searched
* again at every point, as the CMFB would hold it.
let targets = vector(6)
let targets[0] = -0.6
let targets[1] = -0.55
let targets[2] = -0.025
let targets[3] = 0.025
let targets[4] = 0.55
let targets[5] = 0.6
let inputs = vector(6)
let vout = 0
let j = 0
while j < 6
  let dlo = -0.01
  let dhi = 0.01
  let n = 0
  while n < 15
    let dmid = (dlo + dhi)/2
    let mdmid = -dmid/2
    let hdmid = dmid/2
    alter vina dc = $&hdmid
    alter vinb dc = $&mdmid
    let lo = 0.2
    let hi = 1.4
    let k = 0
    while k < 18
      let mid = (lo + hi)/2
      alter vset dc = $&mid
      op
      let const.vout = v(outp) - v(outn)
      if (v(outp) + v(outn))/2 > v(vcm)
        let const.lo = const.mid
      else
        let const.hi = const.mid
      end
      destroy all
      let k = k + 1
    end
    if vout > targets[j]
      let dhi = dmid
    else
      let dlo = dmid
    end
    let n = n + 1
  end
  let inputs[j] = dmid
  let j = j + 1
end
let glow = 0.05/(inputs[1] - inputs[0])
let gmid = 0.05/(inputs[3] - inputs[2])
let ghigh = 0.05/(inputs[5] - inputs[4])
echo "gain at -0.6, 0, +0.6 V: $&glow $&gmid $&ghigh"
let gain_db = 20*log10(min(min(glow, gmid), ghigh))
echo "gain_db = $&gain_db"
.endc
.end
