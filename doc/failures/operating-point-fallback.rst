Operating points found only by the transient fallback
=====================================================

What was seen
-------------

With the bias block drawn at four times its area and the amplifier's reference mirrors as
composites (failure note quiescent-current-mismatch), ``signoff run signoff/sigma_rail.toml`` on
the working tree stopped the line step at ss, zero load, in 'timestep too small' after gmin and
source stepping had failed, and two loop runs at ss, -40 C, 1.08 V, zero load took ngspice's
transient fallback. Before the change only the noise run at ss, zero load did.

Cause
-----

Comparing the operating point of a failing loop run (ss, -40 C, 1.08 V, zero load, 0 pF) solved
with a 1 GOhm node shunt against the one the fallback gave with the sign-off's 100 GOhm, the nodes
that moved most were those that nothing but leakage sets once the regulator is enabled: the slew
boost's supply ps and pb (0.88 and 0.84 V against 0), the enable Schmitt trigger's p1 (0.31 V
against 0), and the decoder cells' stack nodes (0.53 V against 0). The kick capacitor's plate kv
is another such node (XMKC and XMKS both off after the wake window). Newton and gmin stepping
are ill-conditioned there, and which run falls back changes with any small change of the netlist:
the same run converged or not with the order of the extracted devices.

What was tried (runs on copies of the sign-off's run folders, op alone)
-----------------------------------------------------------------------

- Nodesets: the levels of benches/include/nodeset_on.sp in the loop bench (with its own vfb and
  inp) let the two nominal loop runs converge, but then sample 5 at the same point fell back;
  adding the bias core's nbias fixed sample 5 and broke six others; the bias and reference
  nodesets in nodeset_on.sp fixed the noise run and broke the kick and load-step runs at ss.
  Kept: nodeset_on.sp as it was, included now in the line step and noise benches too, the noise
  bench with the bias and reference nodesets, and the loop bench with the regulation levels.
  On ss alone these gave one fallback in 72 loop runs and none in the kick, load step, line
  step and noise runs.
- Solver options on the worst run (itl1 400, gminsteps 40, srcsteps 40, abstol 1e-11, vntol
  1e-5, gmin 1e-13): none converged.
- Node shunt: 1 GOhm converged all four hard runs but moved VOUT by 3.4 mV at that point, which is
  a change of the circuit, not of the solver; 10 GOhm still failed one. Not taken.
- Weak ties in the design: a 0.5/10 um pmos holding kv at VIN once the window ends, and 0.5/1 um
  nmos holding ps and pb at VSS once it ends (drawn, DRC and LVS clean). With them the loop runs
  at ss still fell back in one of 72 and two kick runs at ss did, so they did not end the
  problem; their two added devices also drew new mismatch parts, on which the 20-sample quiescent
  current reached 51.4 uA (sample 6). They were taken out again, and the Schmitt trigger's p1
  and the decoder's stack nodes were not touched.

As kept
-------

The fallbacks that remain are listed in signoff/pending (operating-points) with the runs that
show them. A regulator operating point that only the fallback finds is not taken as shown:
the figures of those runs stand, but they are not called converged.
