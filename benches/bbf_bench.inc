* ----------------------------------------------------------------------------
* bbf_bench.inc : filter driven by the I mixer at its operating point
* ----------------------------------------------------------------------------
* The mixer's LO and RF gates are AC-coupled and biased inside it, so static
* LO and RF levels give its operating point. The pins carry the receiver
* bench's 1 pF and 10 kohm loads, and IDIFF injects the test signal across
* them, so the filter sees the mixer's loads as its source.

* supplies and bias
VDD    vdd   0     {vdd}
IREF   vdd   iref  20u
VEN    en    0     {vdd}
XBIAS  vdd   0     iref en iblna ibpre ibmxi ibmxq ibvco                    bias
VLNA   iblna 0     0.9
VPRE   ibpre 0     0.9
VMXQ   ibmxq 0     0.9
VVCO   ibvco 0     0.7

* mixer, LO and RF ports held static
XMXI   vdd   0     rf rf lo lo ip in ibmxi en                               mixer
VRF    rf    0     0.9
VLO    lo    0     0.9
RLIP   ip    0     10k
RLIN   in    0     10k
CLIP   ip    0     1p
CLIN   in    0     1p
IDIFF  ip    in    dc 0 ac 1

* filter, its bias current through an ammeter on its supply
VMF    vdd   vddf  0
IBF    vddf  ibf   20u
XF     vddf  0     ip in fp fn ibf en                                       bbf
RLFP   fp    0     10k
RLFN   fn    0     10k
CLFP   fp    0     1p
CLFN   fn    0     1p
