* ----------------------------------------------------------------------------
* mixer.spice : double-balanced Gilbert mixer with gated loads
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.

.subckt mixer VDD VSS RFP RFN LOP LON BBP BBN IB EN

* RF gate bias and tail diode
* IB sits 0.27 V above the diode, so the tails keep their VDS at 1.62 V
XRRF   IB   TB    VSS sky130_fd_pr__res_high_po w=2.85 l=10.85    $ 1.38 k at tt with its heads: 0.27 V at the 200 uA line
XMD    TB   TB    VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=20 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ tail diode, four fingers of the tails: one finger's 2.7 mV of mismatch moved the I and Q tails apart and set most of the baseband phase spread
XCRF   IB   VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20             $ RF bias decoupling, 0.8 pF: the corner with XRRF as before

* LO gate bias from a replica of the load
* One diode finger sinks about a tenth of a load's current through ten times
* its resistance, so the LO gates follow the baseband level down when the
* load drop grows with sheet resistance or with a low supply.
XRREP  VDD  LOB   VSS sky130_fd_pr__res_high_po w=0.69 l=15.4     $ 7.8 k at tt with its heads: LO gates 0.15 V above the baseband level
XMREP  LOB  TB    VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ replica sink, one diode finger
XCLO   LOB  VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ LO bias decoupling, 0.2 pF

* enable inverter for the header
XMIP   ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size: drives the header gate
XMIN   ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum size

* load header (R1): opens the load pair only while EN is high
XMH    HDR  ENB   VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=160 nf=32 ad=23.2 as=23.9 pd=182 ps=188 $ l = 0.35: 9 pA off at ff_hot against 2.4 uA at 0.15

* loads
XRLP   HDR  BBP   VSS sky130_fd_pr__res_high_po w=2.85 l=5        $ 0.71 k at tt with its heads: 0.5 V drop leaves the quad and RF pair their VDS at 1.62 V
XRLN   HDR  BBN   VSS sky130_fd_pr__res_high_po w=2.85 l=5  $ matched to XRLP

* LO switching quad, AC-coupled
XCLP   LOP  GLP   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ 0.2 pF, 10x the quad gate load
XCLN   LON  GLN   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matched to XCLP
XRGLP  LOB  GLP   VSS sky130_fd_pr__res_high_po w=0.69 l=41       $ 19.8 k at tt: corner 40 MHz
XRGLN  LOB  GLN   VSS sky130_fd_pr__res_high_po w=0.69 l=41  $ matched to XRGLP
XM3    BBP  GLP   DP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5 $ wide for a low VGS: switches fully at 0.4 V LO peak
XM4    BBN  GLN   DP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3
XM5    BBN  GLP   DN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3
XM6    BBP  GLN   DN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3

* RF pair, AC-coupled, degenerated between split tails
XCRP   RFP  GRP   sky130_fd_pr__cap_mim_m3_1 w=20 l=20             $ 0.8 pF, 10x the RF gate load
XCRN   RFN  GRN   sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ matched to XCRP
XRGRP  IB   GRP   VSS sky130_fd_pr__res_high_po w=0.69 l=20       $ 9.9 k at tt: tau 8 ns with the gate side
XRGRN  IB   GRN   VSS sky130_fd_pr__res_high_po w=0.69 l=20  $ matched to XRGRP
XM1    DP   GRP   SP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52  $ RF pair at 0.6 mA a side, linearised by XRDEG
XM2    DN   GRN   SN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52  $ matched to XM1
XRDEG  SP   SN    VSS sky130_fd_pr__res_high_po w=2.85 l=2.4      $ 0.42 k at tt with its heads: gm R about 1.6 a side

* tails and their enable
XMTP   SP   TB    TE  VSS sky130_fd_pr__nfet_01v8 l=0.3 w=100 nf=20 ad=14.5 as=15.2 pd=114 ps=120 $ 0.6 mA: 20 fingers of the diode's
XMTN   SN   TB    TE  VSS sky130_fd_pr__nfet_01v8 l=0.3 w=100 nf=20 ad=14.5 as=15.2 pd=114 ps=120  $ matched to XMTP
XMEN   TE   EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=9.4 pd=70 ps=76   $ enable, 20 mV in triode

* estimated wire loads
CWP    BBP  VSS  20f
CWN    BBN  VSS  20f
CWDP   DP   VSS  10f
CWDN   DN   VSS  10f
CWSP   SP   VSS  10f
CWSN   SN   VSS  10f
.ends mixer
