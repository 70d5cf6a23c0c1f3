* Hold capacitor and its switches

.subckt lw_sh avdd avss direct_h direct_b coarse_h coarse_b fine_h fine_b vref_core vref buffer_in

* Hold capacitor, 16 equal units
XCH01 held avss cap_cmim w=20.5u l=20.5u $ 16 units of about 0.64 pF make 10 pF, kT/C of 20 uVrms
XCH02 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH03 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH04 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH05 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH06 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH07 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH08 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH09 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH10 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH11 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH12 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH13 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH14 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH15 held avss cap_cmim w=20.5u l=20.5u $ same unit
XCH16 held avss cap_cmim w=20.5u l=20.5u $ same unit

* Buffer input from vref_core until armed
* Shunt the middle node to VREF while open, so the switch beside buffer_in sees only the buffer's offset.
XMD1 vref_core direct_h direct_mid avss sg13_hv_nmos w=1u l=0.45u $ drives only the buffer's input, minimum size
XMD2 direct_mid direct_h buffer_in avss sg13_hv_nmos w=1u l=0.45u $ drives only the buffer's input, minimum size
XMD3 direct_mid direct_b vref avss sg13_hv_nmos w=0.5u l=0.45u $ shunt, minimum size

* Buffer input from the hold capacitor once armed
XMH held direct_b buffer_in avss sg13_hv_nmos w=1u l=0.45u $ drives only the buffer's input, minimum size

* Charge the capacitor from VREF until the first sample
XMCN held coarse_h vref avss sg13_hv_nmos w=2u l=0.45u $ about 5 kohm at 1.2 V, follows VREF's rise within tens of millivolts
* Tie the PMOS's well to VREF, not AVDD. With the well on AVDD its drain junction leaked 2.9 pA into
* held at ff, 85 C, and held rose by 0.29 mV in 1 ms.
XMCP held coarse_b vref vref sg13_hv_pmos w=2u l=0.45u $ with XMCN a transmission gate, its junction sees only the buffer's offset

* Fine path
* Isolate the capacitor from the amplifier's output by 1 Mohm, so that the amplifier sees a resistive
* load above 16 kHz and its loop keeps its margin. The top-up time constant is then 10 us.
XRI vref_core fine_top avss rhigh w=0.5u l=368u b=0 $ about 1 Mohm
XMF1 fine_top fine_h fine_mid avss sg13_hv_nmos w=0.6u l=0.45u $ narrow, its channel charge comes from held when the path closes
XMF2 fine_mid fine_h held avss sg13_hv_nmos w=1u l=0.45u $ twice the dummy, whose 0.5 um stays clear of the narrow-width effect of 0.3 um devices
XMF3 fine_mid fine_b vref avss sg13_hv_nmos w=0.5u l=0.45u $ shunt, so the open switch sees only the buffer's offset
XMFD held fine_b held avss sg13_hv_nmos w=0.5u l=0.45u $ half-size dummy takes back the charge that XMF2 leaves on held

.ends lw_sh
