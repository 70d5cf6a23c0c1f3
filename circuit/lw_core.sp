* Brokaw core

.subckt lw_core avdd avss pd_h pdb_h short5 short4 short3 short2 short1 short0 bias_ea sense start
+ vref_core divider_top

* Amplifier bias diode
XMbias bias_ea bias_ea avss avss sg13_hv_nmos w=4u l=8u $ takes the 1 uA from the bias block

* Cascode gate follower
XMfollow_sink follow_gate bias_ea avss avss sg13_hv_nmos w=2u l=8u $ 0.5 uA
XMfollow_diode follow_gate follow_gate avdd avdd sg13_hv_pmos w=4u l=8u $ low overdrive for headroom at 2.7 V
XMfollow_source vcas follow_gate avdd avdd sg13_hv_pmos w=4u l=8u $ 0.5 uA into vcas
XMfollower avss vbase vcas vcas sg13_hv_pmos w=4u l=10u $ VSG matches the cascode VGS, so VCE stays near VBE

* Collector loads
XRL1_1 avdd rl1_1 avss rsil w=0.5u l=927u b=0 $ 8 x 12.5 kohm, 0.2 V at 2 uA
XRL1_2 rl1_1 rl1_2 avss rsil w=0.5u l=927u b=0
XRL1_3 rl1_2 rl1_3 avss rsil w=0.5u l=927u b=0
XRL1_4 rl1_3 rl1_4 avss rsil w=0.5u l=927u b=0
XRL1_5 rl1_4 rl1_5 avss rsil w=0.5u l=927u b=0
XRL1_6 rl1_5 rl1_6 avss rsil w=0.5u l=927u b=0
XRL1_7 rl1_6 rl1_7 avss rsil w=0.5u l=927u b=0
XRL1_8 rl1_7 sense1 avss rsil w=0.5u l=927u b=0
XRL2_1 avdd rl2_1 avss rsil w=0.5u l=927u b=0 $ 8 x 12.5 kohm, 0.2 V at 2 uA
XRL2_2 rl2_1 rl2_2 avss rsil w=0.5u l=927u b=0
XRL2_3 rl2_2 rl2_3 avss rsil w=0.5u l=927u b=0
XRL2_4 rl2_3 rl2_4 avss rsil w=0.5u l=927u b=0
XRL2_5 rl2_4 rl2_5 avss rsil w=0.5u l=927u b=0
XRL2_6 rl2_5 rl2_6 avss rsil w=0.5u l=927u b=0
XRL2_7 rl2_6 rl2_7 avss rsil w=0.5u l=927u b=0
XRL2_8 rl2_7 sense2 avss rsil w=0.5u l=927u b=0

* Collector cascodes
XMcas1 sense1 vcas collector1 avss sg13_hv_nmos w=10u l=1u $ 2 uA, weak inversion
XMcas2 sense2 vcas collector2 avss sg13_hv_nmos w=10u l=1u $ 2 uA, weak inversion
XMcas_sense sense vcas collector_sense avss sg13_hv_nmos w=1.25u l=1u $ 0.25 uA, same current density

* Unit lists typed out by circuit/npn_units.tcl
* Q1, 16 units
XQ1_01 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0 $ separate units, so the 10 % IS sigma of each averages out
XQ1_02 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_03 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_04 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_05 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_06 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_07 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_08 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_09 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_10 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_11 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_12 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_13 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_14 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_15 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_16 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0

* Q2, 8 positions of 16 units
XQ2_1_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0

* Sense units, at the Q1 current density
XQsense_1 collector_sense vbase emitter1 avss npn13G2 Nx=1 selft=0 $ 125 nA each
XQsense_2 collector_sense vbase emitter1 avss npn13G2 Nx=1 selft=0

* R1
XR1_1 emitter2 r1_1 avss rsil w=0.5u l=500u b=0 $ 4 x 6.75 kohm, VT ln 8 at 2 uA
XR1_2 r1_1 r1_2 avss rsil w=0.5u l=500u b=0
XR1_3 r1_2 r1_3 avss rsil w=0.5u l=500u b=0
XR1_4 r1_3 emitter1 avss rsil w=0.5u l=500u b=0

* R2 and its trim
XR2_1 emitter1 r2_1 avss rsil w=0.5u l=1113.2u b=0 $ 6 x 15.0 kohm, 104.8 kohm with the trim at code 32
XR2_2 r2_1 r2_2 avss rsil w=0.5u l=1113.2u b=0
XR2_3 r2_2 r2_3 avss rsil w=0.5u l=1113.2u b=0
XR2_4 r2_3 r2_4 avss rsil w=0.5u l=1113.2u b=0
XR2_5 r2_4 r2_5 avss rsil w=0.5u l=1113.2u b=0
XR2_6 r2_5 trim_top avss rsil w=0.5u l=1113.2u b=0
Xtrim trim_top avss avss short5 short4 short3 short2 short1 short0 lw_trim

* Divider
XR4_1 divider_top r4_1 avss rsil w=0.5u l=1319.1u b=0 $ 4 x 17.78 kohm, R4/R5 = 1.200/1.0648 - 1
XR4_2 r4_1 r4_2 avss rsil w=0.5u l=1319.1u b=0
XR4_3 r4_2 r4_3 avss rsil w=0.5u l=1319.1u b=0
XR4_4 r4_3 vbase avss rsil w=0.5u l=1319.1u b=0
XR5_1 vbase r5_1 avss rsil w=0.5u l=2598.7u b=0 $ 16 x 35 kohm, 2 uA of divider current
XR5_2 r5_1 r5_2 avss rsil w=0.5u l=2598.7u b=0
XR5_3 r5_2 r5_3 avss rsil w=0.5u l=2598.7u b=0
XR5_4 r5_3 r5_4 avss rsil w=0.5u l=2598.7u b=0
XR5_5 r5_4 r5_5 avss rsil w=0.5u l=2598.7u b=0
XR5_6 r5_5 r5_6 avss rsil w=0.5u l=2598.7u b=0
XR5_7 r5_6 r5_7 avss rsil w=0.5u l=2598.7u b=0
XR5_8 r5_7 r5_8 avss rsil w=0.5u l=2598.7u b=0
XR5_9 r5_8 r5_9 avss rsil w=0.5u l=2598.7u b=0
XR5_10 r5_9 r5_10 avss rsil w=0.5u l=2598.7u b=0
XR5_11 r5_10 r5_11 avss rsil w=0.5u l=2598.7u b=0
XR5_12 r5_11 r5_12 avss rsil w=0.5u l=2598.7u b=0
XR5_13 r5_12 r5_13 avss rsil w=0.5u l=2598.7u b=0
XR5_14 r5_13 r5_14 avss rsil w=0.5u l=2598.7u b=0
XR5_15 r5_14 r5_15 avss rsil w=0.5u l=2598.7u b=0
XR5_16 r5_15 avss avss rsil w=0.5u l=2598.7u b=0

* Error amplifier, non-inverting input on the Q1 side
Xea avdd avss pd_h pdb_h bias_ea sense1 sense2 vref_core start lw_ea

* Power-down
XMpd_bias bias_ea pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ bias gate to AVSS
XMpd_follow follow_gate pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ follower bias gate to AVDD
XMpd_vcas vcas pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ cascodes off
XMpd_vbase vbase pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ bases to AVSS
XMpd_collector1 collector1 pd_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ no trapped collector charge
XMpd_collector2 collector2 pd_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ no trapped collector charge
XMpd_collector_sense collector_sense pd_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ no trapped collector charge

* Wire loads
XCwire_vbase vbase avss cparasitic c=50f $ estimated route across the npn array and the divider tap
XCwire_vcas vcas avss cparasitic c=20f $ estimated route to three cascode gates
XCwire_sense1 sense1 avss cparasitic c=20f $ estimated route from the load to the amplifier input
XCwire_sense2 sense2 avss cparasitic c=20f $ estimated route from the load to the amplifier input
XCwire_emitter1 emitter1 avss cparasitic c=20f $ estimated route across the npn array
XCwire_emitter2 emitter2 avss cparasitic c=20f $ estimated route across the npn array
XCwire_vref vref_core avss cparasitic c=30f $ estimated route to the divider top

.ends lw_core
