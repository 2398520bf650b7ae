* ------------------------------------------------------------
* bbf_loop.sp : phase margin of both amplifiers' loops
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.include ../spice/bbf.spice
.param vdd=1.8
.include bbf_bench.inc

* Middlebrook's double injection at each amplifier's output, on both halves
* at once through the filter's loop probes: a voltage run, then a current
* run, each driven differentially (180 deg) or in common (0 deg). The probe
* sees the whole filter, the mixer and the output loads. Every margin is
* printed as phase_margin_deg as well, so the row judges all four.
.control
alter @idiff[acmag]=0

* first amplifier, differential mode
alter @v.xf.vl1p[acmag]=1
alter @v.xf.vl1n[acmag]=1
alter @v.xf.vl1n[acphase]=180
ac dec 40 1e3 1e9
let tv = -(v(xf.o1pi)-v(xf.o1ni))/(v(xf.o1p)-v(xf.o1n))
alter @v.xf.vl1p[acmag]=0
alter @v.xf.vl1n[acmag]=0
alter @i.xf.il1p[acmag]=1
alter @i.xf.il1n[acmag]=1
alter @i.xf.il1n[acphase]=180
ac dec 40 1e3 1e9
let iprobe = (i(v.xf.vl1p)-i(v.xf.vl1n))/2
let ti = -iprobe/(iprobe+1)
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac amp1_dm_unity_hz when loop_mag=1 fall=1
meas ac amp1_dm_phase find loop_phase at=amp1_dm_unity_hz
meas ac amp1_dm_low_gain find loop_mag at=1e3
let amp1_dm_margin_deg = 180 + amp1_dm_phase
let phase_margin_deg = amp1_dm_margin_deg
print amp1_dm_margin_deg phase_margin_deg
alter @i.xf.il1p[acmag]=0
alter @i.xf.il1n[acmag]=0

* first amplifier, common mode
alter @v.xf.vl1p[acmag]=1
alter @v.xf.vl1n[acmag]=1
alter @v.xf.vl1n[acphase]=0
ac dec 40 1e3 1e9
let tv = -(v(xf.o1pi)+v(xf.o1ni))/(v(xf.o1p)+v(xf.o1n))
alter @v.xf.vl1p[acmag]=0
alter @v.xf.vl1n[acmag]=0
alter @i.xf.il1p[acmag]=1
alter @i.xf.il1n[acmag]=1
alter @i.xf.il1n[acphase]=0
ac dec 40 1e3 1e9
let iprobe = (i(v.xf.vl1p)+i(v.xf.vl1n))/2
let ti = -iprobe/(iprobe+1)
let loop = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac amp1_cm_unity_hz when loop_mag=1 fall=1
meas ac amp1_cm_phase find loop_phase at=amp1_cm_unity_hz
meas ac amp1_cm_low_gain find loop_mag at=1e3
let amp1_cm_margin_deg = 180 + amp1_cm_phase
let phase_margin_deg = amp1_cm_margin_deg
print amp1_cm_margin_deg phase_margin_deg
alter @i.xf.il1p[acmag]=0
alter @i.xf.il1n[acmag]=0

* second amplifier, differential mode
alter @v.xf.vl2p[acmag]=1
alter @v.xf.vl2n[acmag]=1
alter @v.xf.vl2n[acphase]=180
ac dec 40 1e3 1e9
let tv = -(v(xf.outpi)-v(xf.outni))/(v(fp)-v(fn))
alter @v.xf.vl2p[acmag]=0
alter @v.xf.vl2n[acmag]=0
alter @i.xf.il2p[acmag]=1
alter @i.xf.il2n[acmag]=1
alter @i.xf.il2n[acphase]=180
ac dec 40 1e3 1e9
let iprobe = (i(v.xf.vl2p)-i(v.xf.vl2n))/2
let ti = -iprobe/(iprobe+1)
let loop = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac amp2_dm_unity_hz when loop_mag=1 fall=1
meas ac amp2_dm_phase find loop_phase at=amp2_dm_unity_hz
meas ac amp2_dm_low_gain find loop_mag at=1e3
let amp2_dm_margin_deg = 180 + amp2_dm_phase
let phase_margin_deg = amp2_dm_margin_deg
print amp2_dm_margin_deg phase_margin_deg
alter @i.xf.il2p[acmag]=0
alter @i.xf.il2n[acmag]=0

* second amplifier, common mode
alter @v.xf.vl2p[acmag]=1
alter @v.xf.vl2n[acmag]=1
alter @v.xf.vl2n[acphase]=0
ac dec 40 1e3 1e9
let tv = -(v(xf.outpi)+v(xf.outni))/(v(fp)+v(fn))
alter @v.xf.vl2p[acmag]=0
alter @v.xf.vl2n[acmag]=0
alter @i.xf.il2p[acmag]=1
alter @i.xf.il2n[acmag]=1
alter @i.xf.il2n[acphase]=0
ac dec 40 1e3 1e9
let iprobe = (i(v.xf.vl2p)+i(v.xf.vl2n))/2
let ti = -iprobe/(iprobe+1)
let loop = (ac7.tv*ti-1)/(ac7.tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac amp2_cm_unity_hz when loop_mag=1 fall=1
meas ac amp2_cm_phase find loop_phase at=amp2_cm_unity_hz
meas ac amp2_cm_low_gain find loop_mag at=1e3
let amp2_cm_margin_deg = 180 + amp2_cm_phase
let phase_margin_deg = amp2_cm_margin_deg
print amp2_cm_margin_deg phase_margin_deg
alter @i.xf.il2p[acmag]=0
alter @i.xf.il2n[acmag]=0
rusage time tranpoints
.endc
.end
