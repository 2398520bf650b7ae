* ----------------------------------------------------------------------------
* rx_bench.inc : receiver with its pin loads, drivers and sources
* ----------------------------------------------------------------------------
* Shared by the whole-receiver decks, which set the enables' logic nodes
* (en_bias_a, en_vco_a, en_mix_a), the tune sources and the parameters below.
* Element order is the same in every deck, so a mismatch seed draws the same
* devices in a tune search as in the run that uses its result.

* supply
VDD    vdd       0         {vdd}

* receiver
XRX    vdd 0 rfin ip in qp qn vtc vtf iref en_bias en_vco en_mix                   rx

* each enable through two kit inverters
XBIAS1 en_bias_a 0 0 vdd vdd en_bias_n sky130_fd_sc_hd__inv_2
XBIAS2 en_bias_n 0 0 vdd vdd en_bias   sky130_fd_sc_hd__inv_2
XVCO1  en_vco_a  0 0 vdd vdd en_vco_n  sky130_fd_sc_hd__inv_2
XVCO2  en_vco_n  0 0 vdd vdd en_vco    sky130_fd_sc_hd__inv_2
XMIX1  en_mix_a  0 0 vdd vdd en_mix_n  sky130_fd_sc_hd__inv_2
XMIX2  en_mix_n  0 0 vdd vdd en_mix    sky130_fd_sc_hd__inv_2
CWEB   en_bias   0         20f
CWEV   en_vco    0         20f
CWEM   en_mix    0         20f

* baseband pin loads
RLIP   ip        0         10k
CLIP   ip        0         1p
RLIN   in        0         10k
CLIN   in        0         1p
RLQP   qp        0         10k
CLQP   qp        0         1p
RLQN   qn        0         10k
CLQN   qn        0         1p

* RF port: 50 ohm, -50 dBm available (2 mV EMF peak), tone from t_rf
VRF    rfsrc     0         DC 0 SIN(0 {arf} {frf} {t_rf})
RRF    rfsrc     rfin      50

* reference current: iref_dc in the operating point, 20 uA from t_iref
IREF   vdd       iref      PWL(0 {iref_dc} {t_iref} {iref_dc} {t_iref+1n} 20u)

* tune pins through 1 kohm
RVTC   vtc_src   vtc       1k
RVTF   vtf_src   vtf       1k

* The start-up noise across the tanks is added by the deck's writer (meas/rx.py),
* windowed around EN_VCO's edge and seeded by the run.
