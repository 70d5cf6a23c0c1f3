* VREF buffer with follower output and wake boost

.subckt lw_buf avdd avss pd_h pdb_h bias vin feedback vout

* Bias mirror
XMnb bias bias avss avss sg13_hv_nmos w=0.8u l=10u ng=1 $ 1 uA diode at 0.5 V overdrive, small gate area for a fast wake
XMnbo bias pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp of the bias gate
XCPnb bias avss cparasitic c=30f $ estimated route of the bias gate

* Derive the PMOS bias
XMnpb pb bias avss avss sg13_hv_nmos w=0.4u l=10u ng=1 $ 0.5 uA, half the diode
XMppb pb pb avdd avdd sg13_hv_pmos w=1u l=4u ng=1 $ PMOS reference, 0.25 uA per 0.5u/4u unit
XMppbo pb pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp
XCPpb pb avss cparasitic c=30f $ estimated route of the PMOS bias gate

* NMOS cascode gate
XMpcn vcn pb avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1 $ 0.25 uA feed
XMncn vcn vcn avss avss sg13_hv_nmos w=0.3u l=30u ng=1 $ narrow long diode sets the folding nodes near 0.6 V
XMncno vcn pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp

* Input pair
XMtail tail pb avdd avdd sg13_hv_pmos w=3u l=4u ng=1 $ 1.5 uA, gm1 16 uS at tt, so the dominant pole needs only 4.5 pF
XMin1 fold1 vin tail tail sg13_hv_pmos w=80u l=1u ng=8 $ large area for offset and 1/f noise, weak inversion, well tied to the tail
XMin2 fold2 feedback tail tail sg13_hv_pmos w=80u l=1u ng=8 $ matched to XMin1
XCPtail tail avss cparasitic c=20f $ estimated route of the tail node

* Folding sinks and cascodes
XMs1 fold1 bias avss avss sg13_hv_nmos w=2u l=20u ng=1 $ 1.25 uA, long for a low gm against the input pair
XMs2 fold2 bias avss avss sg13_hv_nmos w=2u l=20u ng=1 $ matched to XMs1
XMc1 cascode vcn fold1 avss sg13_hv_nmos w=4u l=1u ng=1 $ 0.5 uA cascode, wide for headroom
XMc2 drive vcn fold2 avss sg13_hv_nmos w=4u l=1u ng=1 $ matched to XMc1

* Cascoded PMOS mirror
* Bias the cascodes from a resistor under the mirror diode, so the mirror keeps about 0.3 V and the
* OTA output can rise to AVDD less 0.4 V, which the follower's gate needs at 2.7 V, ss, -20 C.
XMt1 top1 mirror avdd avdd sg13_hv_pmos w=4u l=4u ng=1 $ 0.5 uA, low overdrive for headroom
XMt2 top2 mirror avdd avdd sg13_hv_pmos w=4u l=4u ng=1 $ matched to XMt1
XMk1 mirror cascode top1 top1 sg13_hv_pmos w=4u l=1u ng=1 $ cascode, well tied to its source
XMk2 drive cascode top2 top2 sg13_hv_pmos w=4u l=1u ng=1 $ matched to XMk1
XRk mirror cascode avss rhigh w=0.5u l=60u b=0 $ 195 kohm, 0.1 V at 0.5 uA
XMto mirror pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp of the mirror gate
XMtco cascode pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp of the cascode gate

* Dominant pole and its zero
* Return the capacitor to AVSS, so the follower's gate stays put when AVDD moves. The series
* resistor puts a zero near the follower's pole at 50 pF.
XCstage integrator avss cap_cmim w=55u l=55u $ 4.5 pF, crossover 300 to 450 kHz
XRzero drive integrator avss rhigh w=0.5u l=10u b=0 $ 33 kohm, zero near 1 MHz, and gm1 times it stays near 0.5

* Follower output
XMf avdd drive vout avss sg13_hv_nmos w=40u l=0.5u ng=10 $ weak inversion at 5 uA, 0.94 V gate-source at 15 uA, ss, -20 C
* Sink 5 uA in five units, so a pushed-in microamp is taken at every corner
XMsink1 vout bias avss avss sg13_hv_nmos w=0.8u l=10u ng=1 $ 1 uA unit, the diode's size
XMsink2 vout bias avss avss sg13_hv_nmos w=0.8u l=10u ng=1 $ same unit
XMsink3 vout bias avss avss sg13_hv_nmos w=0.8u l=10u ng=1 $ same unit
XMsink4 vout bias avss avss sg13_hv_nmos w=0.8u l=10u ng=1 $ same unit
XMsink5 vout bias avss avss sg13_hv_nmos w=0.8u l=10u ng=1 $ same unit

* Replica of the follower at rest
* Give the lag detector the level that VREF settles to, not VREF itself. While the follower charges
* the load its gate-source voltage grows by up to 90 mV, and a detector that watched VREF kept
* boosting the follower's gate by that much, so VREF overshot by 46 mV into 50 pF at tt.
XMfr avdd drive replica avss sg13_hv_nmos w=8u l=0.5u ng=2 $ a fifth of XMf in the same fingers, about 3 mV sigma against VREF
XMsr replica bias avss avss sg13_hv_nmos w=0.8u l=10u ng=1 $ 1 uA, one sink unit
XMro replica pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp

* Lag detector
* Steer a small tail by vin against the replica, so the vin side current falls as VREF lags.
XMdt dtail pb avdd avdd sg13_hv_pmos w=2u l=8u ng=1 $ 0.5 uA detector tail
XMd1 sense vin dtail dtail sg13_hv_pmos w=8u l=4u ng=1 $ 32 um2, so the boost threshold spreads by about 5 mV sigma
XMd2 avss replica dtail dtail sg13_hv_pmos w=8u l=4u ng=1 $ matched to XMd1
XMda sense sense avss avss sg13_hv_nmos w=4u l=4u ng=1 $ wide diode keeps XMd1 saturated at low input
XMdao sense pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp

* Anticipate the end of a boost
* A rising replica lifts the sense node through XCff, so the boost ends before the replica reaches vin.
XCff sense replica cap_cmim w=8u l=8u $ about 100 fF

* Compare twice the vin side current with a reference
* The reference is 0.85 of the detector tail. It keeps the boost off below about 20 mV of lag at
* ss_cold with mismatch, and lower would let the boost run at rest in some parts.
XMdb lag sense avss avss sg13_hv_nmos w=8u l=4u ng=1 $ twice XMda
XMdr lag pb avdd avdd sg13_hv_pmos w=1.7u l=8u ng=1 $ 0.425 uA reference
XMw lag lag avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ takes the excess, short devices keep this node fast
XMwo lag quiet avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ clamp until the bias has settled

* Hold the lag node just below conduction of XMw
* Without the hold, XMdb pulls the lag node to AVSS at rest, and the boost starts late by a 0.4 V climb of that node.
XMhs hold pb avdd avdd sg13_hv_pmos w=0.3u l=24u ng=1 $ about 30 nA replica current
XMhc hold hold holdlow avss sg13_hv_nmos w=8u l=1u ng=1 $ 8 times XMcl, so the lag node rests below the replica level
XMhw holdlow holdlow avss avss sg13_hv_nmos w=2u l=0.5u ng=1 $ 4 times XMw, keeps the rest current of XMbs below 0.15 uA
XMcl avdd hold lag avss sg13_hv_nmos w=1u l=1u ng=1 $ supplies what XMdb takes beyond the reference
XMho hold quiet avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ clamp until the bias has settled

* Hold the detector off until the bias has settled
* Release the lag and hold nodes only once vcn, the slowest bias node, passes an NMOS threshold.
* Released with pb alone, the reference reached the lag node before the detector pair conducted,
* and the boost lifted VREF to 0.5 V before vref_core had moved.
XMqp quiet pb avdd avdd sg13_hv_pmos w=0.3u l=24u ng=1 $ about 30 nA, a weak pull-up
XMqn quiet vcn avss avss sg13_hv_nmos w=1u l=1u ng=1 $ beats the pull-up once vcn passes 0.7 V
XMqs quiet pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ sets the hold in power-down

* Boost into the dominant pole
XMbs boost lag avss avss sg13_hv_nmos w=8u l=0.5u ng=2 $ 16 times XMw
XMbl boost pb avdd avdd sg13_hv_pmos w=2u l=4u ng=1 $ 1 uA bleed pulls the boost gate to AVDD fast once the excess ends, and at rest carries only the rest current of XMbs
XMbd boost boost avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 $ boost mirror diode
* Charge the capacitor directly, because 10 uA through XRzero would lift the gate by 0.65 V and drop it again at the end.
XMbu integrator boost avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 $ as XMbd
XMbo boost pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp

* Power-down clamps of the output
XMout vout pd_h avss avss sg13_hv_nmos w=2u l=0.5u ng=1 $ pulls VREF to AVSS in power-down
* Hold VREF at AVSS until the bias has settled. About 40 fC reach VREF while the bias comes up, which
* lifted VREF by 10 mV into 5 pF before the follower conducted, and VREF then fell back by 6 mV.
XMoutq vout quiet avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ clamp until the bias has settled
XMdro drive pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ holds the follower's gate at AVSS in power-down

* Define the inner nodes in power-down
* Clamp the nodes that the bias clamps leave floating, so every wake-up starts alike. Left
* floating, top2 rose to 3.5 V over a 20 us sleep and the next wake-up overshot by 50 mV.
XMtop1o top1 pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp
XMtop2o top2 pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp
XMtailo tail pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XMfold1o fold1 pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XMfold2o fold2 pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XMdtailo dtail pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XCPdrive drive avss cparasitic c=20f $ estimated route to the follower's gate
XCPout vout avss cparasitic c=40f $ estimated route to the VREF pin
XCPvin vin avss cparasitic c=20f $ estimated route from the core

.ends lw_buf
