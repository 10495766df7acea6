blocks_caps capacitor arrays and OTA1's input tracking at the corner
* ---------------------------------------------------------------------------
* blocks_caps.sp  Integrator capacitors and OTA1's tracking in phi1
* ---------------------------------------------------------------------------
* Each array (one subcircuit per side, written from the circuits' sizes) is
* driven from its own 1 kOhm source at 1 MHz. The source current over the
* array's own voltage gives its admittance, so the series resistor drops out.

* ---------------------------------------------------------------------------
* Arrays
* ---------------------------------------------------------------------------
Vcsp    scsp    0  dc 0 ac 1
Rcsp    scsp    ncsp    1k
Xcsp    ncsp    0  cs_p
Vcsn    scsn    0  dc 0 ac 1
Rcsn    scsn    ncsn    1k
Xcsn    ncsn    0  cs_n

Vcip    scip    0  dc 0 ac 1
Rcip    scip    ncip    1k
Xcip    ncip    0  cint1_p
Vcin    scin    0  dc 0 ac 1
Rcin    scin    ncin    1k
Xcin    ncin    0  cint1_n

Vcsamp  scsamp  0  dc 0 ac 1
Rcsamp  scsamp  ncsamp  1k
Xcsamp  ncsamp  0  csam2_p
Vcsamn  scsamn  0  dc 0 ac 1
Rcsamn  scsamn  ncsamn  1k
Xcsamn  ncsamn  0  csam2_n

Vcaddp  scaddp  0  dc 0 ac 1
Rcaddp  scaddp  ncaddp  1k
Xcaddp  ncaddp  0  cadd2_p
Vcaddn  scaddn  0  dc 0 ac 1
Rcaddn  scaddn  ncaddn  1k
Xcaddn  ncaddn  0  cadd2_n

Vci2p   sci2p   0  dc 0 ac 1
Rci2p   sci2p   nci2p   1k
Xci2p   nci2p   0  cint2_p
Vci2n   sci2n   0  dc 0 ac 1
Rci2n   sci2n   nci2n   1k
Xci2n   nci2n   0  cint2_n

* ---------------------------------------------------------------------------
* OTA1 in phi1
* ---------------------------------------------------------------------------
* The CDS short ties each output to its own summing node, which carries the
* DAC's units, Cadd2 and the wiring, as in blocks_ota1_noise. While the units
* track a moving input through their phi1 switches, OTA1 must carry Cs times
* the input's slope, so the summing nodes stand Cs/gm times that slope off
* their rest when phi1e opens the short, and the bottom plates trail the
* input by the switches' RC. The 31 units are lumped into one instance.
Vdda    vdda  0     {vdd}
Ibias   0     ibias 1u
Vib2    ib2s  0     0.9
Rib2    ib2s  ib2   10k
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias
Xcds    s1n s1p s1p s1n cm1 cm1 vcmo vbp vcp vcn vbn 0 vdda vdda 0 0 vdda 0 vdda vdda 0 ota1
Vip     vip   0     dc {vcm} ac  0.5
Vin     vin   0     dc {vcm} ac -0.5
Xdac    vip vin s1p s1n botp botn vdda 0 vdda 0 dac_in units=31
XCa1p   s1p   0     cadd2_p
XCa1n   s1n   0     cadd2_n
Cw1p    s1p   0     20f
Cw1n    s1n   0     20f

* SC CMFB steady state
Ecm1    tset1 0     vol='v(vbn) + (v(s1p) + v(s1n))/2 - v(vcmo)'
Lcm1    tset1 cm1   1e9

.control
set num_threads=1
ac lin 1 1e6 1e6

* current out of each source into its array
let omega = 2*pi*1e6
let cs_p_f    = imag(-i(vcsp)/v(ncsp))/omega
let cs_n_f    = imag(-i(vcsn)/v(ncsn))/omega
let cint1_p_f = imag(-i(vcip)/v(ncip))/omega
let cint1_n_f = imag(-i(vcin)/v(ncin))/omega
let csam2_p_f = imag(-i(vcsamp)/v(ncsamp))/omega
let csam2_n_f = imag(-i(vcsamn)/v(ncsamn))/omega
let cadd2_p_f = imag(-i(vcaddp)/v(ncaddp))/omega
let cadd2_n_f = imag(-i(vcaddn)/v(ncaddn))/omega
let cint2_p_f = imag(-i(vci2p)/v(nci2p))/omega
let cint2_n_f = imag(-i(vci2n)/v(nci2n))/omega
echo "cs_p_f = $&cs_p_f"
echo "cs_n_f = $&cs_n_f"
echo "cint1_p_f = $&cint1_p_f"
echo "cint1_n_f = $&cint1_n_f"
echo "csam2_p_f = $&csam2_p_f"
echo "csam2_n_f = $&csam2_n_f"
echo "cadd2_p_f = $&cadd2_p_f"
echo "cadd2_n_f = $&cadd2_n_f"
echo "cint2_p_f = $&cint2_p_f"
echo "cint2_n_f = $&cint2_n_f"

* summing nodes' offset and bottom plates' delay over the input's slope, at 100 kHz
ac lin 1 1e5 1e5
let ota1_track = imag(v(s1p,s1n))/(2*pi*1e5)
let dac_lag = -imag(v(botp,botn))/(2*pi*1e5)
echo "ota1_track_s = $&ota1_track"
echo "dac_bottom_lag_s = $&dac_lag"
.endc
.end
