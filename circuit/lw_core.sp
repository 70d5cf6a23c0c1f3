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

* Collector cascodes
XMcas1 sense1 vcas collector1 avss sg13_hv_nmos w=10u l=1u $ 2 uA, weak inversion
XMcas2 sense2 vcas collector2 avss sg13_hv_nmos w=10u l=1u $ 2 uA, weak inversion
XMcas_sense sense vcas collector_sense avss sg13_hv_nmos w=1.25u l=1u $ 0.25 uA, same current density

* Unit lists typed out by circuit/units.tcl core
* Collector loads
XRL1_1 avdd rl1_1 avss rsil w=0.5u l=329u b=0 $ 22 large units, 97.8 kohm, 0.2 V at 2 uA
XRL1_2 rl1_1 rl1_2 avss rsil w=0.5u l=329u b=0
XRL1_3 rl1_2 rl1_3 avss rsil w=0.5u l=329u b=0
XRL1_4 rl1_3 rl1_4 avss rsil w=0.5u l=329u b=0
XRL1_5 rl1_4 rl1_5 avss rsil w=0.5u l=329u b=0
XRL1_6 rl1_5 rl1_6 avss rsil w=0.5u l=329u b=0
XRL1_7 rl1_6 rl1_7 avss rsil w=0.5u l=329u b=0
XRL1_8 rl1_7 rl1_8 avss rsil w=0.5u l=329u b=0
XRL1_9 rl1_8 rl1_9 avss rsil w=0.5u l=329u b=0
XRL1_10 rl1_9 rl1_10 avss rsil w=0.5u l=329u b=0
XRL1_11 rl1_10 rl1_11 avss rsil w=0.5u l=329u b=0
XRL1_12 rl1_11 rl1_12 avss rsil w=0.5u l=329u b=0
XRL1_13 rl1_12 rl1_13 avss rsil w=0.5u l=329u b=0
XRL1_14 rl1_13 rl1_14 avss rsil w=0.5u l=329u b=0
XRL1_15 rl1_14 rl1_15 avss rsil w=0.5u l=329u b=0
XRL1_16 rl1_15 rl1_16 avss rsil w=0.5u l=329u b=0
XRL1_17 rl1_16 rl1_17 avss rsil w=0.5u l=329u b=0
XRL1_18 rl1_17 rl1_18 avss rsil w=0.5u l=329u b=0
XRL1_19 rl1_18 rl1_19 avss rsil w=0.5u l=329u b=0
XRL1_20 rl1_19 rl1_20 avss rsil w=0.5u l=329u b=0
XRL1_21 rl1_20 rl1_21 avss rsil w=0.5u l=329u b=0
XRL1_22 rl1_21 sense1 avss rsil w=0.5u l=329u b=0
XRL2_1 avdd rl2_1 avss rsil w=0.5u l=329u b=0 $ matched to RL1
XRL2_2 rl2_1 rl2_2 avss rsil w=0.5u l=329u b=0
XRL2_3 rl2_2 rl2_3 avss rsil w=0.5u l=329u b=0
XRL2_4 rl2_3 rl2_4 avss rsil w=0.5u l=329u b=0
XRL2_5 rl2_4 rl2_5 avss rsil w=0.5u l=329u b=0
XRL2_6 rl2_5 rl2_6 avss rsil w=0.5u l=329u b=0
XRL2_7 rl2_6 rl2_7 avss rsil w=0.5u l=329u b=0
XRL2_8 rl2_7 rl2_8 avss rsil w=0.5u l=329u b=0
XRL2_9 rl2_8 rl2_9 avss rsil w=0.5u l=329u b=0
XRL2_10 rl2_9 rl2_10 avss rsil w=0.5u l=329u b=0
XRL2_11 rl2_10 rl2_11 avss rsil w=0.5u l=329u b=0
XRL2_12 rl2_11 rl2_12 avss rsil w=0.5u l=329u b=0
XRL2_13 rl2_12 rl2_13 avss rsil w=0.5u l=329u b=0
XRL2_14 rl2_13 rl2_14 avss rsil w=0.5u l=329u b=0
XRL2_15 rl2_14 rl2_15 avss rsil w=0.5u l=329u b=0
XRL2_16 rl2_15 rl2_16 avss rsil w=0.5u l=329u b=0
XRL2_17 rl2_16 rl2_17 avss rsil w=0.5u l=329u b=0
XRL2_18 rl2_17 rl2_18 avss rsil w=0.5u l=329u b=0
XRL2_19 rl2_18 rl2_19 avss rsil w=0.5u l=329u b=0
XRL2_20 rl2_19 rl2_20 avss rsil w=0.5u l=329u b=0
XRL2_21 rl2_20 rl2_21 avss rsil w=0.5u l=329u b=0
XRL2_22 rl2_21 sense2 avss rsil w=0.5u l=329u b=0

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
XQsense_01 collector_sense vbase emitter1 avss npn13G2 Nx=1 selft=0 $ 125 nA each
XQsense_02 collector_sense vbase emitter1 avss npn13G2 Nx=1 selft=0

* R1
XR1_1 emitter2 r1_1 avss rsil w=0.5u l=32.8u b=0 $ 59 small units, 27.1 kohm, VT ln 8 at 2 uA
XR1_2 r1_1 r1_2 avss rsil w=0.5u l=32.8u b=0
XR1_3 r1_2 r1_3 avss rsil w=0.5u l=32.8u b=0
XR1_4 r1_3 r1_4 avss rsil w=0.5u l=32.8u b=0
XR1_5 r1_4 r1_5 avss rsil w=0.5u l=32.8u b=0
XR1_6 r1_5 r1_6 avss rsil w=0.5u l=32.8u b=0
XR1_7 r1_6 r1_7 avss rsil w=0.5u l=32.8u b=0
XR1_8 r1_7 r1_8 avss rsil w=0.5u l=32.8u b=0
XR1_9 r1_8 r1_9 avss rsil w=0.5u l=32.8u b=0
XR1_10 r1_9 r1_10 avss rsil w=0.5u l=32.8u b=0
XR1_11 r1_10 r1_11 avss rsil w=0.5u l=32.8u b=0
XR1_12 r1_11 r1_12 avss rsil w=0.5u l=32.8u b=0
XR1_13 r1_12 r1_13 avss rsil w=0.5u l=32.8u b=0
XR1_14 r1_13 r1_14 avss rsil w=0.5u l=32.8u b=0
XR1_15 r1_14 r1_15 avss rsil w=0.5u l=32.8u b=0
XR1_16 r1_15 r1_16 avss rsil w=0.5u l=32.8u b=0
XR1_17 r1_16 r1_17 avss rsil w=0.5u l=32.8u b=0
XR1_18 r1_17 r1_18 avss rsil w=0.5u l=32.8u b=0
XR1_19 r1_18 r1_19 avss rsil w=0.5u l=32.8u b=0
XR1_20 r1_19 r1_20 avss rsil w=0.5u l=32.8u b=0
XR1_21 r1_20 r1_21 avss rsil w=0.5u l=32.8u b=0
XR1_22 r1_21 r1_22 avss rsil w=0.5u l=32.8u b=0
XR1_23 r1_22 r1_23 avss rsil w=0.5u l=32.8u b=0
XR1_24 r1_23 r1_24 avss rsil w=0.5u l=32.8u b=0
XR1_25 r1_24 r1_25 avss rsil w=0.5u l=32.8u b=0
XR1_26 r1_25 r1_26 avss rsil w=0.5u l=32.8u b=0
XR1_27 r1_26 r1_27 avss rsil w=0.5u l=32.8u b=0
XR1_28 r1_27 r1_28 avss rsil w=0.5u l=32.8u b=0
XR1_29 r1_28 r1_29 avss rsil w=0.5u l=32.8u b=0
XR1_30 r1_29 r1_30 avss rsil w=0.5u l=32.8u b=0
XR1_31 r1_30 r1_31 avss rsil w=0.5u l=32.8u b=0
XR1_32 r1_31 r1_32 avss rsil w=0.5u l=32.8u b=0
XR1_33 r1_32 r1_33 avss rsil w=0.5u l=32.8u b=0
XR1_34 r1_33 r1_34 avss rsil w=0.5u l=32.8u b=0
XR1_35 r1_34 r1_35 avss rsil w=0.5u l=32.8u b=0
XR1_36 r1_35 r1_36 avss rsil w=0.5u l=32.8u b=0
XR1_37 r1_36 r1_37 avss rsil w=0.5u l=32.8u b=0
XR1_38 r1_37 r1_38 avss rsil w=0.5u l=32.8u b=0
XR1_39 r1_38 r1_39 avss rsil w=0.5u l=32.8u b=0
XR1_40 r1_39 r1_40 avss rsil w=0.5u l=32.8u b=0
XR1_41 r1_40 r1_41 avss rsil w=0.5u l=32.8u b=0
XR1_42 r1_41 r1_42 avss rsil w=0.5u l=32.8u b=0
XR1_43 r1_42 r1_43 avss rsil w=0.5u l=32.8u b=0
XR1_44 r1_43 r1_44 avss rsil w=0.5u l=32.8u b=0
XR1_45 r1_44 r1_45 avss rsil w=0.5u l=32.8u b=0
XR1_46 r1_45 r1_46 avss rsil w=0.5u l=32.8u b=0
XR1_47 r1_46 r1_47 avss rsil w=0.5u l=32.8u b=0
XR1_48 r1_47 r1_48 avss rsil w=0.5u l=32.8u b=0
XR1_49 r1_48 r1_49 avss rsil w=0.5u l=32.8u b=0
XR1_50 r1_49 r1_50 avss rsil w=0.5u l=32.8u b=0
XR1_51 r1_50 r1_51 avss rsil w=0.5u l=32.8u b=0
XR1_52 r1_51 r1_52 avss rsil w=0.5u l=32.8u b=0
XR1_53 r1_52 r1_53 avss rsil w=0.5u l=32.8u b=0
XR1_54 r1_53 r1_54 avss rsil w=0.5u l=32.8u b=0
XR1_55 r1_54 r1_55 avss rsil w=0.5u l=32.8u b=0
XR1_56 r1_55 r1_56 avss rsil w=0.5u l=32.8u b=0
XR1_57 r1_56 r1_57 avss rsil w=0.5u l=32.8u b=0
XR1_58 r1_57 r1_58 avss rsil w=0.5u l=32.8u b=0
XR1_59 r1_58 emitter1 avss rsil w=0.5u l=32.8u b=0

* R2 above its trim
XR2_1 emitter1 r2_1 avss rsil w=0.5u l=32.8u b=0 $ 197 small units, 90.5 kohm, so R2/R1 is 3.881 at code 32
XR2_2 r2_1 r2_2 avss rsil w=0.5u l=32.8u b=0
XR2_3 r2_2 r2_3 avss rsil w=0.5u l=32.8u b=0
XR2_4 r2_3 r2_4 avss rsil w=0.5u l=32.8u b=0
XR2_5 r2_4 r2_5 avss rsil w=0.5u l=32.8u b=0
XR2_6 r2_5 r2_6 avss rsil w=0.5u l=32.8u b=0
XR2_7 r2_6 r2_7 avss rsil w=0.5u l=32.8u b=0
XR2_8 r2_7 r2_8 avss rsil w=0.5u l=32.8u b=0
XR2_9 r2_8 r2_9 avss rsil w=0.5u l=32.8u b=0
XR2_10 r2_9 r2_10 avss rsil w=0.5u l=32.8u b=0
XR2_11 r2_10 r2_11 avss rsil w=0.5u l=32.8u b=0
XR2_12 r2_11 r2_12 avss rsil w=0.5u l=32.8u b=0
XR2_13 r2_12 r2_13 avss rsil w=0.5u l=32.8u b=0
XR2_14 r2_13 r2_14 avss rsil w=0.5u l=32.8u b=0
XR2_15 r2_14 r2_15 avss rsil w=0.5u l=32.8u b=0
XR2_16 r2_15 r2_16 avss rsil w=0.5u l=32.8u b=0
XR2_17 r2_16 r2_17 avss rsil w=0.5u l=32.8u b=0
XR2_18 r2_17 r2_18 avss rsil w=0.5u l=32.8u b=0
XR2_19 r2_18 r2_19 avss rsil w=0.5u l=32.8u b=0
XR2_20 r2_19 r2_20 avss rsil w=0.5u l=32.8u b=0
XR2_21 r2_20 r2_21 avss rsil w=0.5u l=32.8u b=0
XR2_22 r2_21 r2_22 avss rsil w=0.5u l=32.8u b=0
XR2_23 r2_22 r2_23 avss rsil w=0.5u l=32.8u b=0
XR2_24 r2_23 r2_24 avss rsil w=0.5u l=32.8u b=0
XR2_25 r2_24 r2_25 avss rsil w=0.5u l=32.8u b=0
XR2_26 r2_25 r2_26 avss rsil w=0.5u l=32.8u b=0
XR2_27 r2_26 r2_27 avss rsil w=0.5u l=32.8u b=0
XR2_28 r2_27 r2_28 avss rsil w=0.5u l=32.8u b=0
XR2_29 r2_28 r2_29 avss rsil w=0.5u l=32.8u b=0
XR2_30 r2_29 r2_30 avss rsil w=0.5u l=32.8u b=0
XR2_31 r2_30 r2_31 avss rsil w=0.5u l=32.8u b=0
XR2_32 r2_31 r2_32 avss rsil w=0.5u l=32.8u b=0
XR2_33 r2_32 r2_33 avss rsil w=0.5u l=32.8u b=0
XR2_34 r2_33 r2_34 avss rsil w=0.5u l=32.8u b=0
XR2_35 r2_34 r2_35 avss rsil w=0.5u l=32.8u b=0
XR2_36 r2_35 r2_36 avss rsil w=0.5u l=32.8u b=0
XR2_37 r2_36 r2_37 avss rsil w=0.5u l=32.8u b=0
XR2_38 r2_37 r2_38 avss rsil w=0.5u l=32.8u b=0
XR2_39 r2_38 r2_39 avss rsil w=0.5u l=32.8u b=0
XR2_40 r2_39 r2_40 avss rsil w=0.5u l=32.8u b=0
XR2_41 r2_40 r2_41 avss rsil w=0.5u l=32.8u b=0
XR2_42 r2_41 r2_42 avss rsil w=0.5u l=32.8u b=0
XR2_43 r2_42 r2_43 avss rsil w=0.5u l=32.8u b=0
XR2_44 r2_43 r2_44 avss rsil w=0.5u l=32.8u b=0
XR2_45 r2_44 r2_45 avss rsil w=0.5u l=32.8u b=0
XR2_46 r2_45 r2_46 avss rsil w=0.5u l=32.8u b=0
XR2_47 r2_46 r2_47 avss rsil w=0.5u l=32.8u b=0
XR2_48 r2_47 r2_48 avss rsil w=0.5u l=32.8u b=0
XR2_49 r2_48 r2_49 avss rsil w=0.5u l=32.8u b=0
XR2_50 r2_49 r2_50 avss rsil w=0.5u l=32.8u b=0
XR2_51 r2_50 r2_51 avss rsil w=0.5u l=32.8u b=0
XR2_52 r2_51 r2_52 avss rsil w=0.5u l=32.8u b=0
XR2_53 r2_52 r2_53 avss rsil w=0.5u l=32.8u b=0
XR2_54 r2_53 r2_54 avss rsil w=0.5u l=32.8u b=0
XR2_55 r2_54 r2_55 avss rsil w=0.5u l=32.8u b=0
XR2_56 r2_55 r2_56 avss rsil w=0.5u l=32.8u b=0
XR2_57 r2_56 r2_57 avss rsil w=0.5u l=32.8u b=0
XR2_58 r2_57 r2_58 avss rsil w=0.5u l=32.8u b=0
XR2_59 r2_58 r2_59 avss rsil w=0.5u l=32.8u b=0
XR2_60 r2_59 r2_60 avss rsil w=0.5u l=32.8u b=0
XR2_61 r2_60 r2_61 avss rsil w=0.5u l=32.8u b=0
XR2_62 r2_61 r2_62 avss rsil w=0.5u l=32.8u b=0
XR2_63 r2_62 r2_63 avss rsil w=0.5u l=32.8u b=0
XR2_64 r2_63 r2_64 avss rsil w=0.5u l=32.8u b=0
XR2_65 r2_64 r2_65 avss rsil w=0.5u l=32.8u b=0
XR2_66 r2_65 r2_66 avss rsil w=0.5u l=32.8u b=0
XR2_67 r2_66 r2_67 avss rsil w=0.5u l=32.8u b=0
XR2_68 r2_67 r2_68 avss rsil w=0.5u l=32.8u b=0
XR2_69 r2_68 r2_69 avss rsil w=0.5u l=32.8u b=0
XR2_70 r2_69 r2_70 avss rsil w=0.5u l=32.8u b=0
XR2_71 r2_70 r2_71 avss rsil w=0.5u l=32.8u b=0
XR2_72 r2_71 r2_72 avss rsil w=0.5u l=32.8u b=0
XR2_73 r2_72 r2_73 avss rsil w=0.5u l=32.8u b=0
XR2_74 r2_73 r2_74 avss rsil w=0.5u l=32.8u b=0
XR2_75 r2_74 r2_75 avss rsil w=0.5u l=32.8u b=0
XR2_76 r2_75 r2_76 avss rsil w=0.5u l=32.8u b=0
XR2_77 r2_76 r2_77 avss rsil w=0.5u l=32.8u b=0
XR2_78 r2_77 r2_78 avss rsil w=0.5u l=32.8u b=0
XR2_79 r2_78 r2_79 avss rsil w=0.5u l=32.8u b=0
XR2_80 r2_79 r2_80 avss rsil w=0.5u l=32.8u b=0
XR2_81 r2_80 r2_81 avss rsil w=0.5u l=32.8u b=0
XR2_82 r2_81 r2_82 avss rsil w=0.5u l=32.8u b=0
XR2_83 r2_82 r2_83 avss rsil w=0.5u l=32.8u b=0
XR2_84 r2_83 r2_84 avss rsil w=0.5u l=32.8u b=0
XR2_85 r2_84 r2_85 avss rsil w=0.5u l=32.8u b=0
XR2_86 r2_85 r2_86 avss rsil w=0.5u l=32.8u b=0
XR2_87 r2_86 r2_87 avss rsil w=0.5u l=32.8u b=0
XR2_88 r2_87 r2_88 avss rsil w=0.5u l=32.8u b=0
XR2_89 r2_88 r2_89 avss rsil w=0.5u l=32.8u b=0
XR2_90 r2_89 r2_90 avss rsil w=0.5u l=32.8u b=0
XR2_91 r2_90 r2_91 avss rsil w=0.5u l=32.8u b=0
XR2_92 r2_91 r2_92 avss rsil w=0.5u l=32.8u b=0
XR2_93 r2_92 r2_93 avss rsil w=0.5u l=32.8u b=0
XR2_94 r2_93 r2_94 avss rsil w=0.5u l=32.8u b=0
XR2_95 r2_94 r2_95 avss rsil w=0.5u l=32.8u b=0
XR2_96 r2_95 r2_96 avss rsil w=0.5u l=32.8u b=0
XR2_97 r2_96 r2_97 avss rsil w=0.5u l=32.8u b=0
XR2_98 r2_97 r2_98 avss rsil w=0.5u l=32.8u b=0
XR2_99 r2_98 r2_99 avss rsil w=0.5u l=32.8u b=0
XR2_100 r2_99 r2_100 avss rsil w=0.5u l=32.8u b=0
XR2_101 r2_100 r2_101 avss rsil w=0.5u l=32.8u b=0
XR2_102 r2_101 r2_102 avss rsil w=0.5u l=32.8u b=0
XR2_103 r2_102 r2_103 avss rsil w=0.5u l=32.8u b=0
XR2_104 r2_103 r2_104 avss rsil w=0.5u l=32.8u b=0
XR2_105 r2_104 r2_105 avss rsil w=0.5u l=32.8u b=0
XR2_106 r2_105 r2_106 avss rsil w=0.5u l=32.8u b=0
XR2_107 r2_106 r2_107 avss rsil w=0.5u l=32.8u b=0
XR2_108 r2_107 r2_108 avss rsil w=0.5u l=32.8u b=0
XR2_109 r2_108 r2_109 avss rsil w=0.5u l=32.8u b=0
XR2_110 r2_109 r2_110 avss rsil w=0.5u l=32.8u b=0
XR2_111 r2_110 r2_111 avss rsil w=0.5u l=32.8u b=0
XR2_112 r2_111 r2_112 avss rsil w=0.5u l=32.8u b=0
XR2_113 r2_112 r2_113 avss rsil w=0.5u l=32.8u b=0
XR2_114 r2_113 r2_114 avss rsil w=0.5u l=32.8u b=0
XR2_115 r2_114 r2_115 avss rsil w=0.5u l=32.8u b=0
XR2_116 r2_115 r2_116 avss rsil w=0.5u l=32.8u b=0
XR2_117 r2_116 r2_117 avss rsil w=0.5u l=32.8u b=0
XR2_118 r2_117 r2_118 avss rsil w=0.5u l=32.8u b=0
XR2_119 r2_118 r2_119 avss rsil w=0.5u l=32.8u b=0
XR2_120 r2_119 r2_120 avss rsil w=0.5u l=32.8u b=0
XR2_121 r2_120 r2_121 avss rsil w=0.5u l=32.8u b=0
XR2_122 r2_121 r2_122 avss rsil w=0.5u l=32.8u b=0
XR2_123 r2_122 r2_123 avss rsil w=0.5u l=32.8u b=0
XR2_124 r2_123 r2_124 avss rsil w=0.5u l=32.8u b=0
XR2_125 r2_124 r2_125 avss rsil w=0.5u l=32.8u b=0
XR2_126 r2_125 r2_126 avss rsil w=0.5u l=32.8u b=0
XR2_127 r2_126 r2_127 avss rsil w=0.5u l=32.8u b=0
XR2_128 r2_127 r2_128 avss rsil w=0.5u l=32.8u b=0
XR2_129 r2_128 r2_129 avss rsil w=0.5u l=32.8u b=0
XR2_130 r2_129 r2_130 avss rsil w=0.5u l=32.8u b=0
XR2_131 r2_130 r2_131 avss rsil w=0.5u l=32.8u b=0
XR2_132 r2_131 r2_132 avss rsil w=0.5u l=32.8u b=0
XR2_133 r2_132 r2_133 avss rsil w=0.5u l=32.8u b=0
XR2_134 r2_133 r2_134 avss rsil w=0.5u l=32.8u b=0
XR2_135 r2_134 r2_135 avss rsil w=0.5u l=32.8u b=0
XR2_136 r2_135 r2_136 avss rsil w=0.5u l=32.8u b=0
XR2_137 r2_136 r2_137 avss rsil w=0.5u l=32.8u b=0
XR2_138 r2_137 r2_138 avss rsil w=0.5u l=32.8u b=0
XR2_139 r2_138 r2_139 avss rsil w=0.5u l=32.8u b=0
XR2_140 r2_139 r2_140 avss rsil w=0.5u l=32.8u b=0
XR2_141 r2_140 r2_141 avss rsil w=0.5u l=32.8u b=0
XR2_142 r2_141 r2_142 avss rsil w=0.5u l=32.8u b=0
XR2_143 r2_142 r2_143 avss rsil w=0.5u l=32.8u b=0
XR2_144 r2_143 r2_144 avss rsil w=0.5u l=32.8u b=0
XR2_145 r2_144 r2_145 avss rsil w=0.5u l=32.8u b=0
XR2_146 r2_145 r2_146 avss rsil w=0.5u l=32.8u b=0
XR2_147 r2_146 r2_147 avss rsil w=0.5u l=32.8u b=0
XR2_148 r2_147 r2_148 avss rsil w=0.5u l=32.8u b=0
XR2_149 r2_148 r2_149 avss rsil w=0.5u l=32.8u b=0
XR2_150 r2_149 r2_150 avss rsil w=0.5u l=32.8u b=0
XR2_151 r2_150 r2_151 avss rsil w=0.5u l=32.8u b=0
XR2_152 r2_151 r2_152 avss rsil w=0.5u l=32.8u b=0
XR2_153 r2_152 r2_153 avss rsil w=0.5u l=32.8u b=0
XR2_154 r2_153 r2_154 avss rsil w=0.5u l=32.8u b=0
XR2_155 r2_154 r2_155 avss rsil w=0.5u l=32.8u b=0
XR2_156 r2_155 r2_156 avss rsil w=0.5u l=32.8u b=0
XR2_157 r2_156 r2_157 avss rsil w=0.5u l=32.8u b=0
XR2_158 r2_157 r2_158 avss rsil w=0.5u l=32.8u b=0
XR2_159 r2_158 r2_159 avss rsil w=0.5u l=32.8u b=0
XR2_160 r2_159 r2_160 avss rsil w=0.5u l=32.8u b=0
XR2_161 r2_160 r2_161 avss rsil w=0.5u l=32.8u b=0
XR2_162 r2_161 r2_162 avss rsil w=0.5u l=32.8u b=0
XR2_163 r2_162 r2_163 avss rsil w=0.5u l=32.8u b=0
XR2_164 r2_163 r2_164 avss rsil w=0.5u l=32.8u b=0
XR2_165 r2_164 r2_165 avss rsil w=0.5u l=32.8u b=0
XR2_166 r2_165 r2_166 avss rsil w=0.5u l=32.8u b=0
XR2_167 r2_166 r2_167 avss rsil w=0.5u l=32.8u b=0
XR2_168 r2_167 r2_168 avss rsil w=0.5u l=32.8u b=0
XR2_169 r2_168 r2_169 avss rsil w=0.5u l=32.8u b=0
XR2_170 r2_169 r2_170 avss rsil w=0.5u l=32.8u b=0
XR2_171 r2_170 r2_171 avss rsil w=0.5u l=32.8u b=0
XR2_172 r2_171 r2_172 avss rsil w=0.5u l=32.8u b=0
XR2_173 r2_172 r2_173 avss rsil w=0.5u l=32.8u b=0
XR2_174 r2_173 r2_174 avss rsil w=0.5u l=32.8u b=0
XR2_175 r2_174 r2_175 avss rsil w=0.5u l=32.8u b=0
XR2_176 r2_175 r2_176 avss rsil w=0.5u l=32.8u b=0
XR2_177 r2_176 r2_177 avss rsil w=0.5u l=32.8u b=0
XR2_178 r2_177 r2_178 avss rsil w=0.5u l=32.8u b=0
XR2_179 r2_178 r2_179 avss rsil w=0.5u l=32.8u b=0
XR2_180 r2_179 r2_180 avss rsil w=0.5u l=32.8u b=0
XR2_181 r2_180 r2_181 avss rsil w=0.5u l=32.8u b=0
XR2_182 r2_181 r2_182 avss rsil w=0.5u l=32.8u b=0
XR2_183 r2_182 r2_183 avss rsil w=0.5u l=32.8u b=0
XR2_184 r2_183 r2_184 avss rsil w=0.5u l=32.8u b=0
XR2_185 r2_184 r2_185 avss rsil w=0.5u l=32.8u b=0
XR2_186 r2_185 r2_186 avss rsil w=0.5u l=32.8u b=0
XR2_187 r2_186 r2_187 avss rsil w=0.5u l=32.8u b=0
XR2_188 r2_187 r2_188 avss rsil w=0.5u l=32.8u b=0
XR2_189 r2_188 r2_189 avss rsil w=0.5u l=32.8u b=0
XR2_190 r2_189 r2_190 avss rsil w=0.5u l=32.8u b=0
XR2_191 r2_190 r2_191 avss rsil w=0.5u l=32.8u b=0
XR2_192 r2_191 r2_192 avss rsil w=0.5u l=32.8u b=0
XR2_193 r2_192 r2_193 avss rsil w=0.5u l=32.8u b=0
XR2_194 r2_193 r2_194 avss rsil w=0.5u l=32.8u b=0
XR2_195 r2_194 r2_195 avss rsil w=0.5u l=32.8u b=0
XR2_196 r2_195 r2_196 avss rsil w=0.5u l=32.8u b=0
XR2_197 r2_196 trim_top avss rsil w=0.5u l=32.8u b=0

* Divider
* Draw the divider in rppd, whose few squares carry about 0.1 pF. The 560 kohm of rsil that it
* replaced carried 4 pF, and charging that line held vref_core high for microseconds after each
* wake-up, which made VREF overshoot by up to 80 mV.
XR4_1 divider_top r4_1 avss rppd w=1u l=34.3u b=0 $ 8 rppd units of 8.88 kohm, R4/R5 = 8/63 = 1.200/1.0648 - 1
XR4_2 r4_1 r4_2 avss rppd w=1u l=34.3u b=0
XR4_3 r4_2 r4_3 avss rppd w=1u l=34.3u b=0
XR4_4 r4_3 r4_4 avss rppd w=1u l=34.3u b=0
XR4_5 r4_4 r4_5 avss rppd w=1u l=34.3u b=0
XR4_6 r4_5 r4_6 avss rppd w=1u l=34.3u b=0
XR4_7 r4_6 r4_7 avss rppd w=1u l=34.3u b=0
XR4_8 r4_7 vbase avss rppd w=1u l=34.3u b=0
XR5_1 vbase r5_1 avss rppd w=1u l=34.3u b=0 $ 63 rppd units, 560 kohm, 2 uA of divider current
XR5_2 r5_1 r5_2 avss rppd w=1u l=34.3u b=0
XR5_3 r5_2 r5_3 avss rppd w=1u l=34.3u b=0
XR5_4 r5_3 r5_4 avss rppd w=1u l=34.3u b=0
XR5_5 r5_4 r5_5 avss rppd w=1u l=34.3u b=0
XR5_6 r5_5 r5_6 avss rppd w=1u l=34.3u b=0
XR5_7 r5_6 r5_7 avss rppd w=1u l=34.3u b=0
XR5_8 r5_7 r5_8 avss rppd w=1u l=34.3u b=0
XR5_9 r5_8 r5_9 avss rppd w=1u l=34.3u b=0
XR5_10 r5_9 r5_10 avss rppd w=1u l=34.3u b=0
XR5_11 r5_10 r5_11 avss rppd w=1u l=34.3u b=0
XR5_12 r5_11 r5_12 avss rppd w=1u l=34.3u b=0
XR5_13 r5_12 r5_13 avss rppd w=1u l=34.3u b=0
XR5_14 r5_13 r5_14 avss rppd w=1u l=34.3u b=0
XR5_15 r5_14 r5_15 avss rppd w=1u l=34.3u b=0
XR5_16 r5_15 r5_16 avss rppd w=1u l=34.3u b=0
XR5_17 r5_16 r5_17 avss rppd w=1u l=34.3u b=0
XR5_18 r5_17 r5_18 avss rppd w=1u l=34.3u b=0
XR5_19 r5_18 r5_19 avss rppd w=1u l=34.3u b=0
XR5_20 r5_19 r5_20 avss rppd w=1u l=34.3u b=0
XR5_21 r5_20 r5_21 avss rppd w=1u l=34.3u b=0
XR5_22 r5_21 r5_22 avss rppd w=1u l=34.3u b=0
XR5_23 r5_22 r5_23 avss rppd w=1u l=34.3u b=0
XR5_24 r5_23 r5_24 avss rppd w=1u l=34.3u b=0
XR5_25 r5_24 r5_25 avss rppd w=1u l=34.3u b=0
XR5_26 r5_25 r5_26 avss rppd w=1u l=34.3u b=0
XR5_27 r5_26 r5_27 avss rppd w=1u l=34.3u b=0
XR5_28 r5_27 r5_28 avss rppd w=1u l=34.3u b=0
XR5_29 r5_28 r5_29 avss rppd w=1u l=34.3u b=0
XR5_30 r5_29 r5_30 avss rppd w=1u l=34.3u b=0
XR5_31 r5_30 r5_31 avss rppd w=1u l=34.3u b=0
XR5_32 r5_31 r5_32 avss rppd w=1u l=34.3u b=0
XR5_33 r5_32 r5_33 avss rppd w=1u l=34.3u b=0
XR5_34 r5_33 r5_34 avss rppd w=1u l=34.3u b=0
XR5_35 r5_34 r5_35 avss rppd w=1u l=34.3u b=0
XR5_36 r5_35 r5_36 avss rppd w=1u l=34.3u b=0
XR5_37 r5_36 r5_37 avss rppd w=1u l=34.3u b=0
XR5_38 r5_37 r5_38 avss rppd w=1u l=34.3u b=0
XR5_39 r5_38 r5_39 avss rppd w=1u l=34.3u b=0
XR5_40 r5_39 r5_40 avss rppd w=1u l=34.3u b=0
XR5_41 r5_40 r5_41 avss rppd w=1u l=34.3u b=0
XR5_42 r5_41 r5_42 avss rppd w=1u l=34.3u b=0
XR5_43 r5_42 r5_43 avss rppd w=1u l=34.3u b=0
XR5_44 r5_43 r5_44 avss rppd w=1u l=34.3u b=0
XR5_45 r5_44 r5_45 avss rppd w=1u l=34.3u b=0
XR5_46 r5_45 r5_46 avss rppd w=1u l=34.3u b=0
XR5_47 r5_46 r5_47 avss rppd w=1u l=34.3u b=0
XR5_48 r5_47 r5_48 avss rppd w=1u l=34.3u b=0
XR5_49 r5_48 r5_49 avss rppd w=1u l=34.3u b=0
XR5_50 r5_49 r5_50 avss rppd w=1u l=34.3u b=0
XR5_51 r5_50 r5_51 avss rppd w=1u l=34.3u b=0
XR5_52 r5_51 r5_52 avss rppd w=1u l=34.3u b=0
XR5_53 r5_52 r5_53 avss rppd w=1u l=34.3u b=0
XR5_54 r5_53 r5_54 avss rppd w=1u l=34.3u b=0
XR5_55 r5_54 r5_55 avss rppd w=1u l=34.3u b=0
XR5_56 r5_55 r5_56 avss rppd w=1u l=34.3u b=0
XR5_57 r5_56 r5_57 avss rppd w=1u l=34.3u b=0
XR5_58 r5_57 r5_58 avss rppd w=1u l=34.3u b=0
XR5_59 r5_58 r5_59 avss rppd w=1u l=34.3u b=0
XR5_60 r5_59 r5_60 avss rppd w=1u l=34.3u b=0
XR5_61 r5_60 r5_61 avss rppd w=1u l=34.3u b=0
XR5_62 r5_61 r5_62 avss rppd w=1u l=34.3u b=0
XR5_63 r5_62 avss avss rppd w=1u l=34.3u b=0

* R2 trim
Xtrim trim_top avss avss short5 short4 short3 short2 short1 short0 lw_trim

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


.ends lw_core
