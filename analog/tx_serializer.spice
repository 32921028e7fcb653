.subckt tx_serializer ckp ckn rst dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ mp mn lp ln sp sn ck250 vdd vss

* CLOCKS
* Wire loads are about 0.2 fF/um on M2: clock spines 50 to 75 um, data hops between mux stages 15 um.
xclkbuf ckp ckn ck1g ck1gb vdd vss tx_clkbuf
xdiv500 ck1g ck1gb rst ck500 ck500b vdd vss div2
xdiv250 ck500 ck500b rst ck250 ck250b vdd vss div2
xdiv125 ck250 ck250b rst ck125 ck125b vdd vss div2
cw1g ck1g vss 15f
cw1gb ck1gb vss 15f
cw500 ck500 vss 10f
cw500b ck500b vss 10f
cw250 ck250 vss 15f
cw250b ck250b vss 15f
cw125 ck125 vss 2f
cw125b ck125b vss 2f

* MSB PLANE
* The 4:2 stage runs on ck500b so that it samples half a 500 MHz period after the 8:4 outputs move.
xm8to4_04 dm0 dm4 ck250 ck250b m_04 vdd vss ser_mux2
xm8to4_15 dm1 dm5 ck250 ck250b m_15 vdd vss ser_mux2
xm8to4_26 dm2 dm6 ck250 ck250b m_26 vdd vss ser_mux2
xm8to4_37 dm3 dm7 ck250 ck250b m_37 vdd vss ser_mux2
xm4to2_0426 m_04 m_26 ck500b ck500 m_0426 vdd vss ser_mux2
xm4to2_1537 m_15 m_37 ck500b ck500 m_1537 vdd vss ser_mux2
xmfinal m_0426 m_1537 ck1g ck1gb mp mn vdd vss ser_final
cwm04 m_04 vss 3f
cwm15 m_15 vss 3f
cwm26 m_26 vss 3f
cwm37 m_37 vss 3f
cwm0426 m_0426 vss 3f
cwm1537 m_1537 vss 3f

* LSB PLANE
xl8to4_04 dl0 dl4 ck250 ck250b l_04 vdd vss ser_mux2
xl8to4_15 dl1 dl5 ck250 ck250b l_15 vdd vss ser_mux2
xl8to4_26 dl2 dl6 ck250 ck250b l_26 vdd vss ser_mux2
xl8to4_37 dl3 dl7 ck250 ck250b l_37 vdd vss ser_mux2
xl4to2_0426 l_04 l_26 ck500b ck500 l_0426 vdd vss ser_mux2
xl4to2_1537 l_15 l_37 ck500b ck500 l_1537 vdd vss ser_mux2
xlfinal l_0426 l_1537 ck1g ck1gb lp ln vdd vss ser_final
cwl04 l_04 vss 3f
cwl15 l_15 vss 3f
cwl26 l_26 vss 3f
cwl37 l_37 vss 3f
cwl0426 l_0426 vss 3f
cwl1537 l_1537 vss 3f

* STROBE
xsfinal vdd vss ck1g ck1gb sp sn vdd vss ser_final
.ends
