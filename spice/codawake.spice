* Codawake receiver core
.subckt codawake vdd vss rf_in wake coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0
+ div_en settle lo_div8 ifp ifn

* BIAS
xbias vdd vss ib_mix ib_if1 ib_if2 ib_if3 ib_if4 ib_det ib_slc ib_dco bias

* LO
xdco vdd vss coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 div_en lo lo_pre ib_dco dco
xprescaler vdd vss lo_pre div_en lo_div8 prescaler

* SIGNAL PATH
xmixer vdd vss rf_in lo ifo ifref ib_mix mixer
xifchain vdd vss ifo ifref ifp ifn settle ib_if1 ib_if2 ib_if3 ib_if4 ifchain
xenvdet vdd vss ifp ifn env envref ib_det envdet
xslicer vdd vss env envref wake ib_slc slicer
.ends codawake
