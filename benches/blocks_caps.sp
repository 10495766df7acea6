blocks_caps capacitor arrays at the corner
* ---------------------------------------------------------------------------
* blocks_caps.sp  Integrator capacitors from the kit's MIM model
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
.endc
.end
