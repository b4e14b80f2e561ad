* levels of the regulator in regulation, a start for the operating point of decks that begin enabled
.nodeset v(vout)=0.9 v(xdut.vfb)=0.6 v(xdut.xcore.vgn)=0.45 v(xdut.xcore.vgp)=0.65 v(xdut.xcore.gate)=0.85
