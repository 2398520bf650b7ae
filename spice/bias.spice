* ----------------------------------------------------------------------------
* bias.spice : reference mirrors feeding each block's bias line
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.
* Unit devices: fingers of w = 2 um (NMOS) and 4 um (PMOS), l = 1 um, 5 uA a
* finger. Each output's own load sets its VSD, listed beside it at tt.

.subckt bias VDD VSS IREF EN IBLNA IBPRE IBMXI IBMXQ IBVCO

* enable inverter
XMIP   ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter, minimum size: drives two gates
XMIN   ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ enable inverter, minimum size

* reference diode and its copy into the PMOS diode
XMN0   IREF IREF  VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=4 ad=1.16 as=1.45 pd=9.2 ps=11.5      $ 20 uA reference, four fingers
XMN1   PG   IREF  NS1 VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=4 ad=1.16 as=1.45 pd=9.2 ps=11.5      $ 20 uA copy
XMNE   NS1  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=9.2 ps=13.7    $ opens the copy branch asleep
XMP0   PG   PG    VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9     $ PMOS diode, 20 uA in four fingers

* outputs: each block's local diode sinks these
XMP1   IBLNA PG   VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=100 nf=25 ad=14.5 as=15.1 pd=113 ps=118 $ 125 uA in 25 fingers
XMP2   IBPRE PG   VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=10 ad=5.8 as=6.4 pd=45 ps=50    $ 50 uA in 10 fingers
XMP3   IBMXI PG   VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=10 ad=5.8 as=6.4 pd=45 ps=50    $ 50 uA in 10 fingers
XMP4   IBMXQ PG   VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=10 ad=5.8 as=6.4 pd=45 ps=50    $ 50 uA in 10 fingers
XMP5   IBVCO PG   VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9     $ 20 uA in four fingers

* asleep: mirror gates to their rails
XMNG   IREF ENB   VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ asleep: reference diode to VSS, small, off awake
XMPG   PG   EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ asleep: PMOS gates to VDD, small, off awake

* estimated wire loads
CWP    PG   VSS  20f
.ends bias
