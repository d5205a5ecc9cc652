*-------------------------------------------------------------------------------
* if_load.sp  Quad load resistors with first-order IF filter
*-------------------------------------------------------------------------------
* Each side: 800 ohm rppd from vdd with a MIM cap to vdd; with the buffer's
* input (about 60 fF a side) the pole sits at 0.45 GHz at 27 C.
* The caps go a side to vdd rather than across the outputs: they also
* filter the quad's common-mode 2 x LO ripple, and with R and C both on vdd
* the IF nodes follow the supply at every frequency. Bottom plates (MINUS)
* on vdd keep their substrate capacitance off the signal.
.subckt if_load ifc_p ifc_n vdd vss
XRp   vdd    ifc_p  vss  rppd      w=3u    l=9u    b=0    $ 800 ohm, wide for matching
XRn   vdd    ifc_n  vss  rppd      w=3u    l=9u    b=0    $ 800 ohm
XCp   ifc_p  vdd         cap_cmim  w=16u   l=16u          $ 0.39 pF filter
XCn   ifc_n  vdd         cap_cmim  w=16u   l=16u          $ 0.39 pF filter
.ends if_load
