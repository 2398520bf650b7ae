* ----------------------------------------------------------------------------
* bias.spice : self-cascoded mirrors feeding each block's bias line
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.
* Every mirror device is a self-cascode: a long lower device and a wide, short
* upper device on the same gate. The upper device holds the lower one's drain
* at the same voltage in every branch, so the copies follow the reference
* whatever the load's level. Unit: 5 uA a finger.

.subckt bias VDD VSS IREF EN IBLNA IBPRE IBMXI IBMXQ IBVCO

* enable inverter
XMIP   ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter, minimum size: drives two gates
XMIN   ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ enable inverter, minimum size

* reference
XMN0   NR   IREF  NSR VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=4 ad=0.58 as=0.725 pd=5.16 ps=6.45        $ 20 uA in four 1 um fingers, VDS 0.22 to 0.27 V
XMN0C  IREF IREF  NR  VSS sky130_fd_pr__nfet_01v8 l=0.35 w=48 nf=4 ad=6.96 as=8.7 pd=49.16 ps=61.45    $ upper device at 69 times XMN0's W/L sets its VDS
XMNE0  NSR  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=9.2 ps=13.7      $ matches XMNE's drop: 2 mV unmatched cost 2.8 %

* copy into the PMOS diode, eight times the reference
* The diode branch runs at 160 uA so that the mirror gate, which the larger
* mixer and QVCO lines doubled, slews down from VDD as fast as before.
XMN1   NC   IREF  NSC VSS sky130_fd_pr__nfet_01v8 l=2 w=32 nf=32 ad=4.64 as=4.785 pd=41.28 ps=42.57   $ 32 fingers of XMN0's
XMN1C  PG   IREF  NC  VSS sky130_fd_pr__nfet_01v8 l=0.35 w=384 nf=32 ad=55.68 as=57.42 pd=393.3 ps=405.6 $ 32 fingers of XMN0C's: saturated down to PG = 0.36 V
XMNE   NSC  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=9.86 pd=68.64 ps=72.93  $ opens the copy asleep, eight times XMNE0
XMP0   PD0  PG    VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=128 nf=32 ad=18.56 as=19.14 pd=137.3 ps=141.6   $ PMOS diode, 160 uA in 32 fingers
XMP0C  PG   PG    PD0 VDD sky130_fd_pr__pfet_01v8 l=0.25 w=512 nf=32 ad=74.24 as=76.56 pd=521.2 ps=537.5 $ upper device: VSD of XMP0 0.22 to 0.31 V

* outputs: each block's local diode sinks these
* The pre-amplifier's line has the least room: 0.26 V below VDD at ss_cold.
XMP1   PD1  PG    VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=100 nf=25 ad=14.5 as=15.1 pd=113 ps=118       $ 125 uA in 25 fingers
XMP1C  IBLNA PG   PD1 VDD sky130_fd_pr__pfet_01v8 l=0.25 w=400 nf=25 ad=58 as=60.32 pd=407.2 ps=423.5 $ upper device, as XMP0C
XMP2   PD2  PG    VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=10 ad=5.8 as=6.4 pd=45 ps=50            $ 50 uA in 10 fingers
XMP2C  IBPRE PG   PD2 VDD sky130_fd_pr__pfet_01v8 l=0.25 w=160 nf=10 ad=23.2 as=25.52 pd=162.9 ps=179.2 $ upper device, as XMP0C
XMP3   PD3  PG    VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2      $ 200 uA in 40 fingers into the mixer's RF bias diode
XMP3C  IBMXI PG   PD3 VDD sky130_fd_pr__pfet_01v8 l=0.25 w=640 nf=40 ad=92.8 as=97.44 pd=651.6 ps=684.2 $ upper device, as XMP0C
XMP4   PD4  PG    VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2      $ 200 uA in 40 fingers into the mixer's RF bias diode
XMP4C  IBMXQ PG   PD4 VDD sky130_fd_pr__pfet_01v8 l=0.25 w=640 nf=40 ad=92.8 as=97.44 pd=651.6 ps=684.2 $ upper device, as XMP0C
XMP5   PD5  PG    VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=64 nf=16 ad=9.28 as=9.86 pd=68.64 ps=72.93    $ 80 uA in 16 fingers: the QVCO's bias diode has eight fingers
XMP5C  IBVCO PG   PD5 VDD sky130_fd_pr__pfet_01v8 l=0.25 w=256 nf=16 ad=37.12 as=39.44 pd=260.6 ps=276.9 $ upper device, as XMP0C

* asleep: mirror gates to their rails
XMNG   IREF ENB   VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ asleep: reference gate to VSS, small, off awake
XMPG   PG   EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ asleep: PMOS gates to VDD, small, off awake

* estimated wire loads
CWP    PG   VSS  40f
.ends bias
