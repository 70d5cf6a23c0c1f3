* R2 trim segments

.subckt lw_trim top bottom avss short5 short4 short3 short2 short1 short0

* Segment k holds 2^k small units and a switch across them
* Unit lists typed out by circuit/units.tcl trim
* Segment 5, 32 units
XT5_1 top t5_1 avss rsil w=0.5u l=32.8u b=0 $ 460 ohm small unit, one code is about 2 mV of VREF
XT5_2 t5_1 t5_2 avss rsil w=0.5u l=32.8u b=0
XT5_3 t5_2 t5_3 avss rsil w=0.5u l=32.8u b=0
XT5_4 t5_3 t5_4 avss rsil w=0.5u l=32.8u b=0
XT5_5 t5_4 t5_5 avss rsil w=0.5u l=32.8u b=0
XT5_6 t5_5 t5_6 avss rsil w=0.5u l=32.8u b=0
XT5_7 t5_6 t5_7 avss rsil w=0.5u l=32.8u b=0
XT5_8 t5_7 t5_8 avss rsil w=0.5u l=32.8u b=0
XT5_9 t5_8 t5_9 avss rsil w=0.5u l=32.8u b=0
XT5_10 t5_9 t5_10 avss rsil w=0.5u l=32.8u b=0
XT5_11 t5_10 t5_11 avss rsil w=0.5u l=32.8u b=0
XT5_12 t5_11 t5_12 avss rsil w=0.5u l=32.8u b=0
XT5_13 t5_12 t5_13 avss rsil w=0.5u l=32.8u b=0
XT5_14 t5_13 t5_14 avss rsil w=0.5u l=32.8u b=0
XT5_15 t5_14 t5_15 avss rsil w=0.5u l=32.8u b=0
XT5_16 t5_15 t5_16 avss rsil w=0.5u l=32.8u b=0
XT5_17 t5_16 t5_17 avss rsil w=0.5u l=32.8u b=0
XT5_18 t5_17 t5_18 avss rsil w=0.5u l=32.8u b=0
XT5_19 t5_18 t5_19 avss rsil w=0.5u l=32.8u b=0
XT5_20 t5_19 t5_20 avss rsil w=0.5u l=32.8u b=0
XT5_21 t5_20 t5_21 avss rsil w=0.5u l=32.8u b=0
XT5_22 t5_21 t5_22 avss rsil w=0.5u l=32.8u b=0
XT5_23 t5_22 t5_23 avss rsil w=0.5u l=32.8u b=0
XT5_24 t5_23 t5_24 avss rsil w=0.5u l=32.8u b=0
XT5_25 t5_24 t5_25 avss rsil w=0.5u l=32.8u b=0
XT5_26 t5_25 t5_26 avss rsil w=0.5u l=32.8u b=0
XT5_27 t5_26 t5_27 avss rsil w=0.5u l=32.8u b=0
XT5_28 t5_27 t5_28 avss rsil w=0.5u l=32.8u b=0
XT5_29 t5_28 t5_29 avss rsil w=0.5u l=32.8u b=0
XT5_30 t5_29 t5_30 avss rsil w=0.5u l=32.8u b=0
XT5_31 t5_30 t5_31 avss rsil w=0.5u l=32.8u b=0
XT5_32 t5_31 t4 avss rsil w=0.5u l=32.8u b=0
XM5 top short5 t4 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ 27 ohm at ss, 85 C, 2.7 V gate, 0.12 V source

* Segment 4, 16 units
XT4_1 t4 t4_1 avss rsil w=0.5u l=32.8u b=0 $ same small unit
XT4_2 t4_1 t4_2 avss rsil w=0.5u l=32.8u b=0
XT4_3 t4_2 t4_3 avss rsil w=0.5u l=32.8u b=0
XT4_4 t4_3 t4_4 avss rsil w=0.5u l=32.8u b=0
XT4_5 t4_4 t4_5 avss rsil w=0.5u l=32.8u b=0
XT4_6 t4_5 t4_6 avss rsil w=0.5u l=32.8u b=0
XT4_7 t4_6 t4_7 avss rsil w=0.5u l=32.8u b=0
XT4_8 t4_7 t4_8 avss rsil w=0.5u l=32.8u b=0
XT4_9 t4_8 t4_9 avss rsil w=0.5u l=32.8u b=0
XT4_10 t4_9 t4_10 avss rsil w=0.5u l=32.8u b=0
XT4_11 t4_10 t4_11 avss rsil w=0.5u l=32.8u b=0
XT4_12 t4_11 t4_12 avss rsil w=0.5u l=32.8u b=0
XT4_13 t4_12 t4_13 avss rsil w=0.5u l=32.8u b=0
XT4_14 t4_13 t4_14 avss rsil w=0.5u l=32.8u b=0
XT4_15 t4_14 t4_15 avss rsil w=0.5u l=32.8u b=0
XT4_16 t4_15 t3 avss rsil w=0.5u l=32.8u b=0
XM4 t4 short4 t3 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 3, 8 units
XT3_1 t3 t3_1 avss rsil w=0.5u l=32.8u b=0 $ same small unit
XT3_2 t3_1 t3_2 avss rsil w=0.5u l=32.8u b=0
XT3_3 t3_2 t3_3 avss rsil w=0.5u l=32.8u b=0
XT3_4 t3_3 t3_4 avss rsil w=0.5u l=32.8u b=0
XT3_5 t3_4 t3_5 avss rsil w=0.5u l=32.8u b=0
XT3_6 t3_5 t3_6 avss rsil w=0.5u l=32.8u b=0
XT3_7 t3_6 t3_7 avss rsil w=0.5u l=32.8u b=0
XT3_8 t3_7 t2 avss rsil w=0.5u l=32.8u b=0
XM3 t3 short3 t2 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 2, 4 units
XT2_1 t2 t2_1 avss rsil w=0.5u l=32.8u b=0 $ same small unit
XT2_2 t2_1 t2_2 avss rsil w=0.5u l=32.8u b=0
XT2_3 t2_2 t2_3 avss rsil w=0.5u l=32.8u b=0
XT2_4 t2_3 t1 avss rsil w=0.5u l=32.8u b=0
XM2 t2 short2 t1 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 1, 2 units
XT1_1 t1 t1_1 avss rsil w=0.5u l=32.8u b=0 $ same small unit
XT1_2 t1_1 t0 avss rsil w=0.5u l=32.8u b=0
XM1 t1 short1 t0 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 0, 1 unit
XT0_1 t0 bottom avss rsil w=0.5u l=32.8u b=0 $ same small unit
XM0 t0 short0 bottom avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

.ends lw_trim
