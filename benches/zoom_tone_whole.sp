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

* Gear integration at the analog default truncation tolerance (xtrtol 7),
* because this run judges the straddle, which needs the SAR's decisions.
* With the trapezoidal rule at that tolerance the whole converter's SAR
* missed the straddle by up to 0.46 LSB. Gear drifts int2's common mode at
* ff_hot, which no figure of this run reads.
.options klu bypass=1 method=gear maxord=2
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
