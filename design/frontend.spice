* dolmen-trap front end, top level

.subckt dolmen_trap VDD VSS INP INN BWP BWN LO0 LO90 LO180 LO270 IREF
+ OUTIP OUTIN OUTQP OUTQN CAL_EN C0 C1 C2 C3 C4 C5 CLAMP DRST DINT DSEL DPRESET DAZ DSTROBE CMP

* logic inputs, one kit buffer each
xbuf_en en CAL_EN VDD VSS sg13g2_buf_2
xbuf_c0 d0 C0 VDD VSS sg13g2_buf_2
xbuf_c1 d1 C1 VDD VSS sg13g2_buf_2
xbuf_c2 d2 C2 VDD VSS sg13g2_buf_2
xbuf_c3 d3 C3 VDD VSS sg13g2_buf_2
xbuf_c4 d4 C4 VDD VSS sg13g2_buf_2
xbuf_c5 d5 C5 VDD VSS sg13g2_buf_2
xbuf_clamp bank_clamp CLAMP VDD VSS sg13g2_buf_2
xbuf_rst det_rst DRST VDD VSS sg13g2_buf_2
xbuf_int det_int DINT VDD VSS sg13g2_buf_2
xbuf_sel det_sel DSEL VDD VSS sg13g2_buf_2
xbuf_preset det_preset DPRESET VDD VSS sg13g2_buf_2
xbuf_az det_az DAZ VDD VSS sg13g2_buf_2
xbuf_strobe strobe DSTROBE VDD VSS sg13g2_buf_2

* signal path
xbias VDD VSS IREF VDD ib_lnta ib_ota_i ib_ota_q ib_det vcm vmid vrng bias
xcore VDD VSS INP INN outp outn BWP BWN ib_lnta vmid d0 d1 d2 d3 d4 d5 bank_clamp core
xmixer VSS outp outn LO0 LO90 LO180 LO270 bip bin bqp bqn vcm mixer
xtia_i VDD VSS bip bin OUTIP OUTIN vcm ib_ota_i tia
xtia_q VDD VSS bqp bqn OUTQP OUTQN vcm ib_ota_q tia

* calibration
xdetector VDD VSS outp outn en det_rst det_int det_sel det_preset det_az vrng va vb ib_det bank_clamp detector
xlatch VDD VSS va vb strobe CMP strongarm

* wire loads between blocks, from the planned floorplan
* the RF pair runs about 150 um to the mixer and detector
xw_outp outp VSS cparasitic c=25f
xw_outn outn VSS cparasitic c=25f
xw_bip bip VSS cparasitic c=20f
xw_bin bin VSS cparasitic c=20f
xw_bqp bqp VSS cparasitic c=20f
xw_bqn bqn VSS cparasitic c=20f
xw_outip OUTIP VSS cparasitic c=10f
xw_outin OUTIN VSS cparasitic c=10f
xw_outqp OUTQP VSS cparasitic c=10f
xw_outqn OUTQN VSS cparasitic c=10f
* the two integrating capacitors run side by side into the latch, so their wires match
xw_va va VSS cparasitic c=10f
xw_vb vb VSS cparasitic c=10f
xw_vcm vcm VSS cparasitic c=30f
xw_vmid vmid VSS cparasitic c=20f
xw_vrng vrng VSS cparasitic c=10f
xw_ib_lnta ib_lnta VSS cparasitic c=10f
xw_ib_ota_i ib_ota_i VSS cparasitic c=20f
xw_ib_ota_q ib_ota_q VSS cparasitic c=20f
xw_ib_det ib_det VSS cparasitic c=10f
xw_d0 d0 VSS cparasitic c=10f
xw_d1 d1 VSS cparasitic c=10f
xw_d2 d2 VSS cparasitic c=10f
xw_d3 d3 VSS cparasitic c=10f
xw_d4 d4 VSS cparasitic c=10f
xw_d5 d5 VSS cparasitic c=10f
xw_clamp bank_clamp VSS cparasitic c=10f
xw_det_rst det_rst VSS cparasitic c=10f
xw_det_int det_int VSS cparasitic c=10f
xw_det_sel det_sel VSS cparasitic c=10f
xw_det_preset det_preset VSS cparasitic c=10f
xw_det_az det_az VSS cparasitic c=10f
xw_strobe strobe VSS cparasitic c=5f
xw_cmp CMP VSS cparasitic c=5f
.ends dolmen_trap
