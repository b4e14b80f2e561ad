* ea: folded-cascode error amplifier with class-AB output control
.subckt ea VIN VSS inp inn vgn vgp ib_ea en enb gate ib_cpt sa

* pmos reference, 1 uA from the bias block
XMPR  ib_ea ib_ea VIN VIN sg13_lv_pmos w=8u l=1u ng=2     $ two 0.5 uA units, wide for low saturation voltages
XMPRX ib_ea en VIN VIN sg13_lv_pmos w=0.5u l=0.13u

* nmos reference, 0.5 uA
* XMPN and XMNR are each four of their mirror's unit, two in series twice: the same W/L at four
* times the area, so their threshold mismatch, which every amplifier and class-AB current follows,
* is halved (a sigma of XMNR moved the quiescent current by 1.5 uA, of XMPN by 0.9 uA)
XMPN1 nb ib_ea pnm VIN sg13_lv_pmos w=4u l=1u          $ upper pair
XMPN2 nb ib_ea pnm VIN sg13_lv_pmos w=4u l=1u
XMPN3 pnm ib_ea VIN VIN sg13_lv_pmos w=4u l=1u         $ lower pair
XMPN4 pnm ib_ea VIN VIN sg13_lv_pmos w=4u l=1u
XMNR1 nb nb nrm VSS sg13_lv_nmos w=2u l=2u               $ nmos unit, 0.5 uA through the four
XMNR2 nb nb nrm VSS sg13_lv_nmos w=2u l=2u
XMNR3 nrm nb VSS VSS sg13_lv_nmos w=2u l=2u
XMNR4 nrm nb VSS VSS sg13_lv_nmos w=2u l=2u
XMNRX nb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair and tail
XMT   tail nb VSS VSS sg13_lv_nmos w=10u l=2u ng=5        $ about 3 uA at zero load: a low gain-bandwidth there keeps the output pair's margin
XM1   fa inp tail VSS sg13_lv_nmos w=32u l=2u ng=8        $ weak inversion for gm, large area for offset and flicker noise
XM2   fb inn tail VSS sg13_lv_nmos w=32u l=2u ng=8

* folding current sources
XMPT1 fa ib_ea VIN VIN sg13_lv_pmos w=16u l=1u ng=4       $ 2 uA, half the tail and 0.5 uA for the output branch
XMPT2 fb ib_ea VIN VIN sg13_lv_pmos w=16u l=1u ng=4

* pmos cascodes, 0.5 uA each at zero load
XMPC1 y vcp fa VIN sg13_lv_pmos w=16u l=1u ng=2 $ weak inversion, low gate drive
XMPC2 vgp vcp fb VIN sg13_lv_pmos w=16u l=1u ng=2

* floating class-AB pair
XMFN  vgp vbn vgn VSS sg13_lv_nmos w=1.2u l=1u            $ sets I(M5) with XMDN1 and XMDN2
XMFP  vgn vbp vgp VIN sg13_lv_pmos w=4.8u l=0.3u          $ sets I(M7) with XMDP1 and XMDP2

* nmos mirror, cascoded on the output side only
* vgn sits one M5 gate drop above VSS. That leaves room for two devices in weak
* inversion but not for a cascoded diode, so the diode side is a plain diode.
XMNM1 y y VSS VSS sg13_lv_nmos w=8u l=2u ng=2             $ weak inversion, long L for output resistance
XMNM2 z y VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMNC2 vgn vcn z VSS sg13_lv_nmos w=4u l=1u                $ weak inversion, low gate drive

* cascode gate bias
XMPB  vcn ib_ea VIN VIN sg13_lv_pmos w=2u l=1u            $ 0.25 uA
* Each diode is a few devices of the cascode's length in series, so its threshold tracks the cascode's
* over corners while its low W/L sets the drain voltage of the device under the cascode.
XMNB1 vcn vcn nb1 VSS sg13_lv_nmos w=0.5u l=1u
XMNB2 nb1 vcn nb2 VSS sg13_lv_nmos w=0.5u l=1u
XMNB3 nb2 vcn nb3 VSS sg13_lv_nmos w=0.5u l=1u
XMNB4 nb3 vcn nb4 VSS sg13_lv_nmos w=0.5u l=1u
XMNB5 nb4 vcn nb5 VSS sg13_lv_nmos w=0.5u l=1u
XMNB6 nb5 vcn VSS VSS sg13_lv_nmos w=0.5u l=1u
XMNBX vcn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNP  vcp nb VSS VSS sg13_lv_nmos w=1u l=2u               $ 0.25 uA
* Two in series, not four: the room between VIN and vgp is about 0.32 V at ff and 85 C, and
* two leave the folding source and its cascode 38 and 8 mV above saturation there, and the
* source 12 mV at ss and -40 C (four left the cascode 57 mV into triode at ff)
XMPP1 vcp vcp pp1 VIN sg13_lv_pmos w=0.5u l=1u
XMPP2 pp1 vcp VIN VIN sg13_lv_pmos w=0.5u l=1u
XMPPX vcp en VIN VIN sg13_lv_pmos w=0.5u l=0.13u

* class-AB reference of the VSS loop
* The VSS loop takes its current from cpt's 1 uA diode, not from ib_ea. ib_ea grows with MP's
* current, and an M5 current that followed it raised the inner loop's gain at 10 mA so far that
* a small load kick rang at 0.77. The VIN loop still follows ib_ea, so M7 and M9 grow with the
* load and the gate is released fast after a 10 mA step.
* class-AB diodes from VSS, 1 uA
XMPAB vbn ib_cpt VIN VIN sg13_lv_pmos w=1u l=2u           $ copy of cpt's 1 uA diode
XMDN2 vbn vbn q1 VSS sg13_lv_nmos w=4u l=1u ng=4          $ second gate drop of the VSS loop
XMDN1 q1 q1 VSS VSS sg13_lv_nmos w=0.75u l=2u             $ one finger of M5 at half its current
XMDNX vbn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* class-AB diodes from VIN, 1 uA
XMNAB vbp nb VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMDP2 vbp vbp q2 VIN sg13_lv_pmos w=16u l=0.3u ng=4       $ second gate drop of the VIN loop
XMDP1 q2 q2 VIN VIN sg13_lv_pmos w=6u l=0.5u              $ M7's length; 1.5 times a finger of M7 sets M7 at 1.5 uA with the output branch at 0.5 uA
XMDPX vbp en VIN VIN sg13_lv_pmos w=0.5u l=0.13u

* slew boost in a wake window, and dropout recovery
* A folding node falls only when the input pair is overdriven: fb when VOUT is far low
* (wake, load step up, dropout), fa when it is far high (return from dropout, load
* release). Its detector then acts in the direction of the overdrive. In regulation both
* folding nodes sit about 0.1 V below VIN, where the detectors still leak about 150 nA at
* ff, 85 C, enough to cost zero-load margin, so the fb boost is supplied only while wk is low,
* about 3 us from enable.
XMFAX fa en VIN VIN sg13_lv_pmos w=0.5u l=0.13u           $ both folding nodes at VIN while disabled, so that
XMFBX fb en VIN VIN sg13_lv_pmos w=0.5u l=0.13u           $ no detector fires while the bias comes up
XMWS  ps wk VIN VIN sg13_lv_pmos w=2u l=0.13u             $ wake window: opens the boost's supply until wk rises
XMSB0 pb ib_ea ps VIN sg13_lv_pmos w=16u l=1u ng=4        $ 2 uA copy of the bias, split between the two fb switches
XMWT  wk ib_ea VIN VIN sg13_lv_pmos w=0.5u l=1u           $ about 60 nA into xcwk, wk reaches a threshold below VIN 3 us after the bias
XMWR  wk enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          $ wk held low while disabled
xcwk  wk VSS cap_cmim w=14u l=14u                          $ 0.29 pF
XMSB1 sb fb pb VIN sg13_lv_pmos w=0.5u l=0.5u             $ fb detector
XMSB2 sb sb VSS VSS sg13_lv_nmos w=1u l=1u
XMSB3 vgn sb VSS VSS sg13_lv_nmos w=3u l=1u ng=3          $ 3 uA more sink on vgn
XMSBR sb fb VSS VSS sg13_lv_nmos w=1u l=0.13u            $ ends the boost as soon as fb comes back, else sb's slow fall carries VOUT past its target
XMSK1 vgp fb pb VIN sg13_lv_pmos w=0.5u l=0.5u            $ 1 uA back into vgp, so the class-AB pair stays apart while fb is down

* After dropout vgn and vgp sit at VSS and VOUT follows VIN. The fa detector lifts vgp through
* a follower from en, which lets go about a threshold below VIN, near vgp's level in regulation,
* and XMGA pulls the pass gate up while fa is down. In regulation fa can sit 0.3 V below VIN
* (ff, 85 C, 10 mA). A current into vgp there is an offset at the amplifier's output, so the
* lift's supply sa is switched by a comparator. Once VOUT is far high the input pair takes
* nearly all of fa's folding current, the current down the fa cascode into the mirror diode y
* collapses, and XMYD lets XMYR, itself driven by fa, pull dy up. In regulation XMYD sinks
* several times what XMYR can give, so dy and sa stay at VSS. XMGA is not switched: the
* comparator's delay on the extracted core cost 8 to 24 mV of load-release overshoot, and its
* current into the gate in regulation (about 1 uA at ff, 85 C, 10 mA) moves VOUT by 0.03 mV.
XMYD  dy y VSS VSS sg13_lv_nmos w=4u l=2u                 $ half of XMNM1, about 0.25 uA in regulation at zero load
XMYR  dy fa VIN VIN sg13_lv_pmos w=0.5u l=0.3u            $ a quarter of XMSA1: strong once fa falls, weak in regulation
XMYX  dy enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          $ off while disabled
XMYP  dyn dy VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XMYN  dyn dy VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSS  sa dyn VIN VIN sg13_lv_pmos w=2u l=0.13u            $ supply of the vgp lift
XMSK  sa dyn VSS VSS sg13_lv_nmos w=0.5u l=0.13u          $ holds the unpowered supply at VSS
XMSA1 pa fa sa VIN sg13_lv_pmos w=2u l=0.3u               $ fa detector
XMSA2 pa en vgp VSS sg13_lv_nmos w=2u l=0.3u              $ follower, stops near VIN - 0.6 V
XMSAX pa enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          $ no floating node while disabled
XMGA  gate fa VIN VIN sg13_lv_pmos w=1u l=0.13u           $ 1 um: wider lets VOUT rise higher after dropout (2 and 4 um tried)

* wake kick
* xck is charged to VIN while disabled and shares its charge with vgn when EN rises, which
* lifts vgn to about M5's threshold before the bias is up. It stays on vgn through the wake
* window and is let go when wk rises, so no loop node sees a VIN-level plate in regulation.
XMKC  kv en VIN VIN sg13_lv_pmos w=0.5u l=0.13u           $ precharge while disabled
XMKS  kv wkb km VSS sg13_lv_nmos w=2u l=0.13u             $ open in the wake window only
XMKN  km en vgn VSS sg13_lv_nmos w=1u l=0.13u             $ blocks the precharge path while disabled
xck   kv VSS cap_cmim w=46u l=46u                          $ 3.2 pF, vgn near 0.38 V at 1.08 V and 0.46 V at 1.32 V
XMWIP wkb wk VIN VIN sg13_lv_pmos w=0.5u l=2u             $ long L, wk ramps slowly through the threshold
XMWIN wkb wk VSS VSS sg13_lv_nmos w=0.5u l=2u

* vgp is held at VIN until the kick has settled, about 0.1 us at ff and 0.4 us at ss. vgn's
* rise reaches vgp through xcgp, and XMGP could only take that charge with vgp above VIN, so a
* sink holds vgp a little below VIN meanwhile. The sink lets go first, then XMGP.
XMEDP enbd en VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XMEDN enbd en VSS VSS sg13_lv_nmos w=0.5u l=10u           $ slow fall into xced
xced  enbd VSS cap_cmim w=20u l=20u                        $ 0.6 pF
XMEIP ed enbd VIN VIN sg13_lv_pmos w=1u l=0.13u
XMEIN ed enbd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEBP edb ed VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XMEBN edb ed VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEGP eg edb VIN VIN sg13_lv_pmos w=0.5u l=2u             $ slow rise, XMGP lets go a few ns after the sink
XMEGN eg edb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMKG1 vgp en kg VSS sg13_lv_nmos w=0.5u l=0.5u            $ about 20 uA against XMGP at ss
XMKG2 kg edb VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* disabled outputs
XMGN  vgn enb VSS VSS sg13_lv_nmos w=1u l=0.13u           $ vgn to VSS
XMGP  vgp eg VIN VIN sg13_lv_pmos w=2u l=0.13u           $ vgp to VIN, released once the kick has settled
.ends ea
