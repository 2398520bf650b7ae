* ----------------------------------------------------------------------------
* pudu_rx.spice : macro top, receiver with its wake-up sequencer
* ----------------------------------------------------------------------------
* The deck defines seq_model, the d_cosim model of build/seq/seq_cosim.so,
* because meas/rx.py writes the library's path into deck lines only. The
* XSPICE bridges read and drive against the deck's ground, so VSS must be
* node 0, and parameter vdd must be the supply's value, which sets their
* threshold and high level.

.subckt pudu_rx VDD VSS RFIN IP IN QP QN VTC VTF IREF CLK PD READY READY_BB vdd=1.8

* receiver
XRX    VDD VSS RFIN IP IN QP QN VTC VTF IREF EN_BIAS EN_VCO EN_MIX             rx

* each enable through two kit inverters
XBIAS1 EN_BIAS_A VSS VSS VDD VDD EN_BIAS_N sky130_fd_sc_hd__inv_2
XBIAS2 EN_BIAS_N VSS VSS VDD VDD EN_BIAS   sky130_fd_sc_hd__inv_2
XVCO1  EN_VCO_A  VSS VSS VDD VDD EN_VCO_N  sky130_fd_sc_hd__inv_2
XVCO2  EN_VCO_N  VSS VSS VDD VDD EN_VCO    sky130_fd_sc_hd__inv_2
XMIX1  EN_MIX_A  VSS VSS VDD VDD EN_MIX_N  sky130_fd_sc_hd__inv_2
XMIX2  EN_MIX_N  VSS VSS VDD VDD EN_MIX    sky130_fd_sc_hd__inv_2

* enable wires
CWEB   EN_BIAS   VSS       20f
CWEV   EN_VCO    VSS       20f
CWEM   EN_MIX    VSS       20f

* sequencer; d_cosim takes each vector's MSB first
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2}
ABRIDGE [PD CLK] [PD_D CLK_D] to_logic
ASEQ   [PD_D CLK_D] [EN_BIAS_D EN_VCO_D EN_MIX_D READY_D READY_BB_D] seq_model
.model to_volts  dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
AOUT   [EN_BIAS_D EN_VCO_D EN_MIX_D READY_D READY_BB_D] [EN_BIAS_A EN_VCO_A EN_MIX_A READY_A READY_BB_A] to_volts

* READY and READY_BB through two kit inverters each
XRDY1  READY_A    VSS VSS VDD VDD READY_N    sky130_fd_sc_hd__inv_2
XRDY2  READY_N    VSS VSS VDD VDD READY      sky130_fd_sc_hd__inv_2
XRBB1  READY_BB_A VSS VSS VDD VDD READY_BB_N sky130_fd_sc_hd__inv_2
XRBB2  READY_BB_N VSS VSS VDD VDD READY_BB   sky130_fd_sc_hd__inv_2
.ends pudu_rx
