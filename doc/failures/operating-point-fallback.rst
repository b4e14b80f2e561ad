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

With Rz split into rppd and rhigh
---------------------------------

The change of Rz, xcz and xcg (failure note load-step-passives) moved the fallbacks again. On its
first whole run, with node 2 of the composite stage set to VIN less 0.56 V in the kick, load-step
and loop benches, seven regulator runs fell back: the line step at tt (0 and 100 pF), the load
step at tt, 1.32 V, and four zero-load loop runs (ss, -40 C, 1.08 V and tt, 85 C, 1.32 V, each at
0 and 100 pF). Tests of the operating point alone over all zero-load runs of the kick, load-step
and loop benches (copies of that run's folders, analysis replaced by .op):

- without node 2's nodeset: six kick and load-step runs and two loop runs fell back;
- node 2 at VIN less 0.49 V with the gate and vgp set from VIN as well: five load-step runs and
  two loop runs fell back;
- as kept: node 2's nodeset in the kick and load-step benches, and the VIN-relative levels in
  the loop bench. The whole run of the design as kept fell back in the line step at tt (0 and
  100 pF) and the load step at tt, 1.32 V; no loop run fell back.

Even with every node set to the fallback's own solution, the load step at tt, 1.32 V did not
converge by Newton or gmin stepping at reltol 1e-4; at reltol 1e-3 it converges by gmin
stepping, with VOUT within 3 uV of the fallback's, the decoder's stack nodes 4.3 mV apart and
kv, ps and pb 0.81 mV apart. The same holds for both line-step runs. The operating point is
therefore the same state, but found at a looser tolerance, so the entry in signoff/pending
stays.
