* VREF buffer with wake boost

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

* Cascode gate voltages
XMpcn vcn pb avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1 $ 0.25 uA feed
XMncn vcn vcn avss avss sg13_hv_nmos w=0.3u l=30u ng=1 $ narrow long diode sets the folding nodes near 0.6 V
XMncno vcn pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XMncp vcp bias avss avss sg13_hv_nmos w=0.4u l=16u ng=1 $ 0.3 uA feed
XMpcp1 vcpmid vcpmid avdd avdd sg13_hv_pmos w=1u l=2u ng=1 $ two stacked diodes give the top PMOS about 0.9 V
XMpcp2 vcp vcp vcpmid vcpmid sg13_hv_pmos w=1u l=2u ng=1 $ matched to XMpcp1
XMpcpo vcp pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp
XMpcpmo vcpmid pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp

* Input pair
XMtail tail pb avdd avdd sg13_hv_pmos w=10u l=4u ng=1 $ 4.6 uA tail sets the gm, hence the last 40 mV of settling at ss
XMin1 fold1 vin tail tail sg13_hv_pmos w=80u l=1u ng=8 $ large area for offset and 1/f noise, weak inversion, well tied to the tail
XMin2 fold2 feedback tail tail sg13_hv_pmos w=80u l=1u ng=8 $ matched to XMin1
XCPtail tail avss cparasitic c=20f $ estimated route of the tail node

* Folding sinks and cascodes
XMs1 fold1 bias avss avss sg13_hv_nmos w=2.2u l=10u ng=1 $ 2.9 uA at 0.5 V overdrive, low gm against the input pair
XMs2 fold2 bias avss avss sg13_hv_nmos w=2.2u l=10u ng=1 $ matched to XMs1
XMc1 mirror vcn fold1 avss sg13_hv_nmos w=4u l=1u ng=1 $ 0.6 uA cascode, wide for headroom
XMc2 vout vcn fold2 avss sg13_hv_nmos w=4u l=1u ng=1 $ matched to XMc1

* Cascoded PMOS mirror
XMt1 top1 mirror avdd avdd sg13_hv_pmos w=1.25u l=5u ng=1 $ 0.6 uA, small gate keeps the mirror pole clear of the 2 MHz crossover at 5 pF
XMt2 top2 mirror avdd avdd sg13_hv_pmos w=1.25u l=5u ng=1 $ matched to XMt1
XMk1 mirror vcp top1 top1 sg13_hv_pmos w=4u l=1u ng=1 $ cascode, well tied to its source
XMk2 vout vcp top2 top2 sg13_hv_pmos w=4u l=1u ng=1 $ matched to XMk1
XMto mirror pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp of the mirror gate

* Lag detector
* Steer a small tail by vin against vout, so the vin side current falls as vout lags.
XMdt dtail pb avdd avdd sg13_hv_pmos w=1u l=4u ng=1 $ 0.5 uA detector tail
XMd1 sense vin dtail dtail sg13_hv_pmos w=4u l=2u ng=1 $ small, adds little on vin
XMd2 avss feedback dtail dtail sg13_hv_pmos w=4u l=2u ng=1 $ matched to XMd1
XMda sense sense avss avss sg13_hv_nmos w=2u l=2u ng=1 $ wide diode keeps XMd1 saturated at low input
XMdao sense pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp

* Anticipate the end of a boost
* A rising vout lifts the sense node through XCff, so the boost ends before vout reaches vin and does not overshoot.
XCff sense feedback cap_cmim w=6u l=6u $ about 54 fF

* Compare twice the vin side current with a reference
* The reference is 0.75 of the detector tail, so the boost starts near 30 mV of lag at ss_cold and 45 mV at ff_hot.
XMdb lag sense avss avss sg13_hv_nmos w=4u l=2u ng=1 $ twice XMda
XMdr lag pb avdd avdd sg13_hv_pmos w=0.75u l=4u ng=1 $ 0.375 uA reference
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

* Boost output
XMbs boost lag avss avss sg13_hv_nmos w=8u l=0.5u ng=2 $ 16 times XMw
XMbl boost pb avdd avdd sg13_hv_pmos w=2u l=4u ng=1 $ 1 uA bleed pulls the boost gate to AVDD fast once the excess ends, and at rest carries only the rest current of XMbs
XMbd boost boost avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 $ boost mirror diode
XMbu vout boost avdd avdd sg13_hv_pmos w=32u l=0.5u ng=4 $ 16 times XMbd, about 30 uA at 50 mV of lag at ss_cold
XMbo boost pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp

* Output clamp
XMout vout pd_h avss avss sg13_hv_nmos w=2u l=0.5u ng=1 $ pulls VREF to AVSS in power-down

* Define the inner nodes in power-down
* Clamp the nodes that the bias clamps leave floating, so every wake-up starts alike. Left
* floating, top2 rose to 3.5 V over a 20 us sleep and the next wake-up overshot by 50 mV.
XMtop1o top1 pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp
XMtop2o top2 pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ power-down clamp
XMtailo tail pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XMfold1o fold1 pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XMfold2o fold2 pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XMdtailo dtail pd_h avss avss sg13_hv_nmos w=1u l=0.5u ng=1 $ power-down clamp
XCPout vout avss cparasitic c=40f $ estimated route to the VREF pin
XCPvin vin avss cparasitic c=20f $ estimated route from the core

.ends lw_buf
