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

* Trapezoidal rule at the analog default truncation tolerance (xtrtol 7).
* Gear integration, which the SAR-only benches use, drifted int2's output
* common mode 18 to 28 mV off vcm at ff_hot, where the trapezoidal rule holds
* it within a few mV. At this setting the coarse comparator can take a +-2 mV
* input the other way than at trtol 1, which moves K by one code only within
* 0.04 LSB of a threshold.
.options klu bypass=1
.tran 0.5n {periods*500n} 0 20n
@SAVE@

.control
set num_threads=1
set xtrtol=7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata @DATA@ @VECTORS@
.endc
.end
