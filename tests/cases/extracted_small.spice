* lw_core, a small extraction case
.subckt lw_core avdd avss vbase collector1 collector2 emitter1 emitter2
X0 collector1 vbase emitter1 avss npn13g2 nx=1
X1 collector2 vbase emitter2 avss npn13g2 nx=1
X2 collector2 vbase emitter2 avss npn13g2 nx=1
X3 avss avss avss avss npn13g2 nx=1
X4 emitter2 emitter1 avss rsil l=32.8u w=0.5u
Cw0 avdd avss 2e-15
Cw1 vbase net_1 5e-17
Cw2 vbase avss 1e-16
.ends lw_core
