* zoom_tone_whole: whole converter about the tone's zero crossing
* ---------------------------------------------------------------------------
* zoom_tone_whole.sp  Whole converter on the tone
* ---------------------------------------------------------------------------
.include @ROOT@/benches/converter.inc

* Tone about vcm through 100 ohm per side, its phase set per run
vip     inp_b   vcm_b  sin(0 {amp/2} {fin_hz} 0 0 {phase})
rip     inp_b   inp    100
vin     inn_b   vcm_b  sin(0 {-amp/2} {fin_hz} 0 0 {phase})
rin     inn_b   inn    100

* Default tolerances: a charge tolerance of 0.1 fC halved the time points but
* let the SAR comparator resolve 13 mV inputs the wrong way.
.options klu bypass=1
.tran 0.5n {periods*500n} 0 20n
@SAVE@

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata @DATA@ @VECTORS@
.endc
.end
