* Core error amplifier

.subckt lw_ea avdd avss pd_h pdb_h bias inp inn out start

* Tail and bias sinks
* Delay the tail gate by about 0.5 us after power-down, so the folding sources are on before the tail
* pulls on the folding nodes.
XRtail bias tail_gate avss rhigh w=0.5u l=370u b=0 $ 1.2 Mohm
XCtail tail_gate avss cap_cmim w=16u l=16u $ 0.4 pF
XMtail tail tail_gate avss avss sg13_hv_nmos w=4u l=8u $ 1 uA, 1:1 with the 1 uA bias diode in the core
XMpsink pcas bias avss avss sg13_hv_nmos w=4u l=8u $ 1 uA, so pbias settles in about 0.5 us after power-down

* PMOS bias and cascode gate
XMpdiode pbias pbias avdd avdd sg13_hv_pmos w=4u l=6u $ 1:1 with the folding sources
XRcas pbias pcas avss rhigh w=0.5u l=90u b=0 $ 290 kohm, 0.29 V under pbias, so the folding sources keep 0.45 V at ss, -20 C

* Folding sources
XMsource_a fold_a pbias avdd avdd sg13_hv_pmos w=4u l=6u $ 1 uA, small gate area so pbias settles fast after power-down
XMsource_b fold_b pbias avdd avdd sg13_hv_pmos w=4u l=6u $ 1 uA, small gate area so pbias settles fast after power-down

* Input pair
XMinn fold_a inn tail avss sg13_hv_nmos w=20u l=5u $ WL 100 um2 for 0.7 mV of Vt sigma, moderate inversion
XMinp fold_b inp tail avss sg13_hv_nmos w=20u l=5u $ WL 100 um2 for 0.7 mV of Vt sigma, moderate inversion

* PMOS cascodes
XMcas_a mirror_gate pcas fold_a avdd sg13_hv_pmos w=8u l=2u $ 0.5 uA, weak inversion for a low VSG
XMcas_b first pcas fold_b avdd sg13_hv_pmos w=8u l=2u $ 0.5 uA, weak inversion for a low VSG

* Cascoded NMOS mirror
XMmirror_ca mirror_gate mirror_gate mirror_a avss sg13_hv_nmos w=8u l=2u $ cascode, sets the low-impedance node
XMmirror_a mirror_a mirror_a avss avss sg13_hv_nmos w=4u l=25u $ WL 100 um2, 0.3 V overdrive for low offset
XMmirror_cb first mirror_gate mirror_b avss sg13_hv_nmos w=8u l=2u $ cascode, sets the low-impedance node
XMmirror_b mirror_b mirror_a avss avss sg13_hv_nmos w=4u l=25u $ WL 100 um2, 0.3 V overdrive for low offset

* Output stage
XMout out first avdd avdd sg13_hv_pmos w=20u l=2u $ 2 uA into the divider, long for output resistance

* Compensation
* Return the Miller capacitor to the ground-side cascode node, so the gate of XMout follows AVDD above the
* dominant pole and the capacitor does not carry AVDD ripple from the upper folding nodes onto out.
XCc out mirror_b cap_cmim w=22.4u l=22.4u $ 0.75 pF

* Start-up kick
XMkick_diode start start avss avss sg13_hv_nmos w=4u l=8u $ takes up to 1 uA from the start-up path
XMkick fold_b start avss avss sg13_hv_nmos w=2u l=8u $ 1:2, pulls 0.5 uA from fold_b, far above any offset

* Power-down
XMpd_pbias pbias pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ bias gate to AVDD
XMpd_first first pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ output gate to AVDD, never floats
* Hold the folding nodes at AVDD, so the tail sits near its working level and wake-up skips charging them
XMpd_fold_a fold_a pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ power-down switch, minimum size
XMpd_fold_b fold_b pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ power-down switch, minimum size
XMpd_out out pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ vref_core to AVSS
XMpd_start start pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ kick gate to AVSS
XMpd_tail tail_gate pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ tail gate to AVSS
* Discharge the mirror and both plates of the Miller capacitor, so every wake-up starts alike
XMpd_mirror_gate mirror_gate pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ power-down switch, minimum size
XMpd_mirror_a mirror_a pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ power-down switch, minimum size
XMpd_mirror_b mirror_b pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ power-down switch, minimum size


.ends lw_ea
