.subckt tx ckp ckn rst dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ s0 s1 s2 iref irefs padp padn strobep stroben ck250 vdd vdds vss

* SERIALIZER
* Wire loads are about 0.2 fF/um on M2: 40 um to the data predrivers, 60 um to the strobe ones.
xser ckp ckn rst dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ mp mn lp ln sp sn ck250 vdd vss tx_serializer
cwmp mp vss 8f
cwmn mn vss 8f
cwlp lp vss 8f
cwln ln vss 8f
cwsp sp vss 12f
cwsn sn vss 12f

* DATA DRIVER
xdata mp mn mp mn lp ln s0 s1 s2 iref padp padn vdd vss tx_output

* LSB PLANE BALANCE
* An unbiased predriver unit gives the LSB final stage the same two-unit load as the MSB one. With
* one unit the LSB plane led the MSB plane by 8 ps at the serializer outputs.
xbalance lp ln balance_p balance_n vss vdd vss predriver

* STROBE DRIVER
xstrobe sp sn sp sn sp sn s0 s1 s2 irefs strobep stroben vdds vss tx_output
.ends

