* R2 trim segments

.subckt lw_trim top bottom avss short5 short4 short3 short2 short1 short0

* Segment k holds 2^k units of 460 ohm, so one code moves VREF by about 2 mV
* Segment 5, 32 units
XR5_1 top s5_1 avss rsil w=0.5u l=32.8u b=0 $ 460 ohm unit, 32.8 um of rsil at 13.46 ohm/um plus 18 ohm of heads
XR5_2 s5_1 s5_2 avss rsil w=0.5u l=32.8u b=0
XR5_3 s5_2 s5_3 avss rsil w=0.5u l=32.8u b=0
XR5_4 s5_3 s5_4 avss rsil w=0.5u l=32.8u b=0
XR5_5 s5_4 s5_5 avss rsil w=0.5u l=32.8u b=0
XR5_6 s5_5 s5_6 avss rsil w=0.5u l=32.8u b=0
XR5_7 s5_6 s5_7 avss rsil w=0.5u l=32.8u b=0
XR5_8 s5_7 s5_8 avss rsil w=0.5u l=32.8u b=0
XR5_9 s5_8 s5_9 avss rsil w=0.5u l=32.8u b=0
XR5_10 s5_9 s5_10 avss rsil w=0.5u l=32.8u b=0
XR5_11 s5_10 s5_11 avss rsil w=0.5u l=32.8u b=0
XR5_12 s5_11 s5_12 avss rsil w=0.5u l=32.8u b=0
XR5_13 s5_12 s5_13 avss rsil w=0.5u l=32.8u b=0
XR5_14 s5_13 s5_14 avss rsil w=0.5u l=32.8u b=0
XR5_15 s5_14 s5_15 avss rsil w=0.5u l=32.8u b=0
XR5_16 s5_15 s5_16 avss rsil w=0.5u l=32.8u b=0
XR5_17 s5_16 s5_17 avss rsil w=0.5u l=32.8u b=0
XR5_18 s5_17 s5_18 avss rsil w=0.5u l=32.8u b=0
XR5_19 s5_18 s5_19 avss rsil w=0.5u l=32.8u b=0
XR5_20 s5_19 s5_20 avss rsil w=0.5u l=32.8u b=0
XR5_21 s5_20 s5_21 avss rsil w=0.5u l=32.8u b=0
XR5_22 s5_21 s5_22 avss rsil w=0.5u l=32.8u b=0
XR5_23 s5_22 s5_23 avss rsil w=0.5u l=32.8u b=0
XR5_24 s5_23 s5_24 avss rsil w=0.5u l=32.8u b=0
XR5_25 s5_24 s5_25 avss rsil w=0.5u l=32.8u b=0
XR5_26 s5_25 s5_26 avss rsil w=0.5u l=32.8u b=0
XR5_27 s5_26 s5_27 avss rsil w=0.5u l=32.8u b=0
XR5_28 s5_27 s5_28 avss rsil w=0.5u l=32.8u b=0
XR5_29 s5_28 s5_29 avss rsil w=0.5u l=32.8u b=0
XR5_30 s5_29 s5_30 avss rsil w=0.5u l=32.8u b=0
XR5_31 s5_30 s5_31 avss rsil w=0.5u l=32.8u b=0
XR5_32 s5_31 t4 avss rsil w=0.5u l=32.8u b=0
XM5 top short5 t4 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ 27 ohm at ss, 85 C, 2.7 V gate, 0.12 V source

* Segment 4, 16 units
XR4_1 t4 s4_1 avss rsil w=0.5u l=32.8u b=0 $ 460 ohm unit, 32.8 um of rsil at 13.46 ohm/um plus 18 ohm of heads
XR4_2 s4_1 s4_2 avss rsil w=0.5u l=32.8u b=0
XR4_3 s4_2 s4_3 avss rsil w=0.5u l=32.8u b=0
XR4_4 s4_3 s4_4 avss rsil w=0.5u l=32.8u b=0
XR4_5 s4_4 s4_5 avss rsil w=0.5u l=32.8u b=0
XR4_6 s4_5 s4_6 avss rsil w=0.5u l=32.8u b=0
XR4_7 s4_6 s4_7 avss rsil w=0.5u l=32.8u b=0
XR4_8 s4_7 s4_8 avss rsil w=0.5u l=32.8u b=0
XR4_9 s4_8 s4_9 avss rsil w=0.5u l=32.8u b=0
XR4_10 s4_9 s4_10 avss rsil w=0.5u l=32.8u b=0
XR4_11 s4_10 s4_11 avss rsil w=0.5u l=32.8u b=0
XR4_12 s4_11 s4_12 avss rsil w=0.5u l=32.8u b=0
XR4_13 s4_12 s4_13 avss rsil w=0.5u l=32.8u b=0
XR4_14 s4_13 s4_14 avss rsil w=0.5u l=32.8u b=0
XR4_15 s4_14 s4_15 avss rsil w=0.5u l=32.8u b=0
XR4_16 s4_15 t3 avss rsil w=0.5u l=32.8u b=0
XM4 t4 short4 t3 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 3, 8 units
XR3_1 t3 s3_1 avss rsil w=0.5u l=32.8u b=0 $ 460 ohm unit, 32.8 um of rsil at 13.46 ohm/um plus 18 ohm of heads
XR3_2 s3_1 s3_2 avss rsil w=0.5u l=32.8u b=0
XR3_3 s3_2 s3_3 avss rsil w=0.5u l=32.8u b=0
XR3_4 s3_3 s3_4 avss rsil w=0.5u l=32.8u b=0
XR3_5 s3_4 s3_5 avss rsil w=0.5u l=32.8u b=0
XR3_6 s3_5 s3_6 avss rsil w=0.5u l=32.8u b=0
XR3_7 s3_6 s3_7 avss rsil w=0.5u l=32.8u b=0
XR3_8 s3_7 t2 avss rsil w=0.5u l=32.8u b=0
XM3 t3 short3 t2 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 2, 4 units
XR2_1 t2 s2_1 avss rsil w=0.5u l=32.8u b=0 $ 460 ohm unit, 32.8 um of rsil at 13.46 ohm/um plus 18 ohm of heads
XR2_2 s2_1 s2_2 avss rsil w=0.5u l=32.8u b=0
XR2_3 s2_2 s2_3 avss rsil w=0.5u l=32.8u b=0
XR2_4 s2_3 t1 avss rsil w=0.5u l=32.8u b=0
XM2 t2 short2 t1 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 1, 2 units
XR1_1 t1 s1_1 avss rsil w=0.5u l=32.8u b=0 $ 460 ohm unit, 32.8 um of rsil at 13.46 ohm/um plus 18 ohm of heads
XR1_2 s1_1 t0 avss rsil w=0.5u l=32.8u b=0
XM1 t1 short1 t0 avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

* Segment 0, 1 unit
XR0_1 t0 bottom avss rsil w=0.5u l=32.8u b=0 $ 460 ohm unit, 32.8 um of rsil at 13.46 ohm/um plus 18 ohm of heads
XM0 t0 short0 bottom avss sg13_hv_nmos w=80u l=0.45u ng=8 $ same switch as XM5, lower source voltage so lower Ron

.ends lw_trim
