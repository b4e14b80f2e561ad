* node 2 of the composite stage, about an M6 gate drop below VIN, as the extracted core names it
* In a test of the operating point alone over the kick and load-step runs of one sign-off run,
* six zero-load points (kick at ss, load step at ss, tt and ff) were found only by ngspice's
* transient fallback without this line, and one (tt, 1.32 V) with it. The line step leaves it
* out: its supply starts at 1.32 V whatever the corner, and the loop bench sets node 2 with its
* own levels.
.nodeset v(xdut.xcore.xcpt_n2)={vdd-0.56}
