* lakra: the Lakra channel, the four analog leaves and their wire loads. Hand-written.
* Not listed in signoff; benches .include it.
*
*   lakra_core  bandgap-TIA ZTC reference: VREF, M4's drain IZ, VHOLD, bias VBP (three leaves)
*   lakra_amp   two-stage amplifier, its output a diode on VDD: holds IZ at VHOLD by driving
*               the mirror gates VG
*   lakra_out   PMOS cascode mirror, 94 + 6-bit steered trim DAC, C_R, reset switch -> RAMP
*   lakra_cmp   continuous-time comparator: CMP rises when RAMP passes VIN
*
* Ports: VDD VSS VIN RST T0..T5 (trim code, static) CMP VREF RAMP

* The core's three leaves are joined in spice/lakra_core.spice, included here.
.include lakra_core.spice

.subckt lakra VDD VSS EN VIN RST T0 T1 T2 T3 T4 T5 CMP VREF RAMP
Xcore VDD VSS EN VREF IZ VHOLD VBP lakra_core
Xamp  VDD VSS EN IZ VHOLD VG VBP lakra_amp
Xout  VDD VSS EN IZ VG RST T0 T1 T2 T3 T4 T5 RAMP lakra_out
Xcmp  VDD VSS EN RAMP VIN CMP VBP lakra_cmp
* wire load estimate: IZ, core to mirror input and amp (about 100 um of metal 1/2)
CWIZ IZ VSS 10f
* wire load estimate: VHOLD, core to amp
CWVH VHOLD VSS 10f
* wire load estimate: VBP, core to amp and comparator (about 300 um)
CWVB VBP VSS 30f
* wire load estimate: RAMP, capacitor to comparator (about 150 um)
CWRA RAMP VSS 15f
* wire load estimate: VG, amplifier to mirror row
CWVG VG VSS 20f
.ends lakra
