* Orthem core: every block but the transducers, which the chip places apart
* DN and FB are the TIA's sensor node and feedback return; the macro ties them, and the
* loop-gain bench opens the loop between them.
.subckt orthem_core VDD VSS IREF VOUT VREF ABOVE BELOW DN FB
+ EN_N5 EN_N4 EN_N3 EN_N2 EN_N1 EN_N0 EN_R5 EN_R4 EN_R3 EN_R2 EN_R1 EN_R0
+ TDN TGN TSN TDR TGR TSR BIAS_OK

* bias and reference
xbias VDD VSS IREF TAIL IB_TIA1 IB_TIA2 IB_CMPH IB_CMPL IB_W VBN VCN BIAS_OK
+ IB_R IB_A IB_D1 IB_D2 IB_D3 ITRIM ot_bias
xladder VDD VSS IB_W VG VREF VH VL IB_R ot_ladder

* trim reference and window current, from a replica of the transducer pair
xalpha VDD VSS IB_A IB_D1 IB_D2 IB_D3 ITRIM ot_alpha

* load and trim legs
xload VDD DR DN ot_load
xtrim_n VSS DN VBN VCN EN_N5 EN_N4 EN_N3 EN_N2 EN_N1 EN_N0 ot_trim
xtrim_r VSS DR VBN VCN EN_R5 EN_R4 EN_R3 EN_R2 EN_R1 EN_R0 ot_trim

* the VREF replica follows the load diode's current at every code
xvtrim VSS VREF VBN EN_N5 EN_N4 EN_N3 EN_N2 EN_N1 EN_N0 EN_R5 EN_R4 EN_R3 EN_R2 EN_R1 EN_R0 ot_vtrim

* transimpedance amplifier
xtia VDD VSS DN VREF VOUT FB IB_TIA1 IB_TIA2 ot_tia

* window comparators
xcmp_h VDD VSS VOUT VH IB_CMPH ABOVE ot_cmp
xcmp_l VDD VSS VL VOUT IB_CMPL BELOW ot_cmp

* transducer wires: 500 um of met2 each, estimated as a pi section
xwire_dn DN TDN VSS ot_wire
xwire_gn VG TGN VSS ot_wire
xwire_sn TAIL TSN VSS ot_wire
xwire_dr DR TDR VSS ot_wire
xwire_gr VG TGR VSS ot_wire
xwire_sr TAIL TSR VSS ot_wire
.ends orthem_core

* Estimated load of 500 um of met2 at 0.3 um (0.125 ohm/sq, 0.1 fF/um with fringe)
.subckt ot_wire A B VSS
rwire A B 210
cwire_a A VSS 25f
cwire_b B VSS 25f
.ends ot_wire
