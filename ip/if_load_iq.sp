*-------------------------------------------------------------------------------
* if_load_iq.sp  IF load of the quadrature channel, one I or Q pair
*-------------------------------------------------------------------------------
* Placed twice in mixer_iq_body (I: ifc_ip/ifc_in, Q: ifc_qp/ifc_qn). Each node
* carries 0.4 mA for two quarters of the LO period, 0.2 mA on average: half
* the single channel's load current, so twice its resistance keeps the same
* 0.32 V drop and the ifc nodes at the single channel's level.
* As in if_load, R and C both go to vdd (the IF nodes follow the supply; the
* caps also filter the 2 x LO common-mode ripple) with the bottom plates on vdd.
* The pole: 1.6 kohm with the cap, the buffer's input (about 60 fF), two switch
* drains and 15 fF of wire sits at 0.42 GHz at tt, 27 C, as the single channel
* (0.41 GHz with the same loads; AC check of load and buffer, scratch run).
* The fixed loads do not halve, so the cap is a little under half of if_load's.
.subckt if_load_iq ifc_p ifc_n vdd vss
XRp   vdd    ifc_p  vss  rppd      w=3u    l=18.3u  b=0    $ 1.6 kohm: if_load's 3 um sheet, twice its squares
XRn   vdd    ifc_n  vss  rppd      w=3u    l=18.3u  b=0    $ 1.6 kohm
XCp   ifc_p  vdd         cap_cmim  w=9.7u  l=9.7u          $ 0.14 pF filter, 0.45 GHz pole class
XCn   ifc_n  vdd         cap_cmim  w=9.7u  l=9.7u          $ 0.14 pF filter
.ends if_load_iq
