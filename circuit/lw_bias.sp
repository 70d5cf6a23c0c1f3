* Bias and start-up

.subckt lw_bias avdd avss pd_h pdb_h core_pd_h core_pdb_h sense start bias_ea bias_buf bias_ctl

* Beta multiplier, 0.5 uA a branch
* Repeat one 5u/1u NMOS unit, two for the diode and sixteen for the degenerated side
XMN1A vn vn avss avss sg13_hv_nmos w=5u l=1u ng=1 $ diode, two units, moderate inversion at 0.5 uA, short L for settling
XMN1B vn vn avss avss sg13_hv_nmos w=5u l=1u ng=1 $ second diode unit
XMN2A vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ degenerated side, sixteen units, 8:1 with the diode
XMN2B vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2C vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2D vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2E vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2F vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2G vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2H vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2I vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2J vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2K vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2L vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2M vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2N vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2O vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
XMN2P vp vn degen avss sg13_hv_nmos w=5u l=1u ng=1 $ same degenerated unit
* Use rppd for its 10 % corner spread and near-zero TC
XRB degen avss avss rppd w=0.5u l=276u b=0 $ 144 kohm sets 0.47 uA at tt
XMP3 vp vp avdd avdd sg13_hv_pmos w=1u l=2u $ unit for every PMOS mirror, strong inversion
XMP4 vn vp avdd avdd sg13_hv_pmos w=1u l=2u $ 1:1 with XMP3, so both branches carry the same current
* Slow vp against vn, which damps the start-up overshoot
XCVP vp avdd cap_cmim w=8u l=8u $ 100 fF, larger slows the ss, -20 C start beyond 0.5 us

* Start the multiplier
* Keep the flag dynamic so that it draws nothing once the multiplier runs. Power-down and
* the coupling to AVDD set it, and the multiplier current clears it.
XMPX flag pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ minimum, sets the flag in power-down
XCX flag avdd cap_cmim w=2u l=2u $ lifts the flag on a fast AVDD ramp
XMNX flag vn avss avss sg13_hv_nmos w=10u l=1u $ clears the flag within tens of ns of the multiplier starting
XMNS vp flag kick avss sg13_hv_nmos w=0.5u l=6u $ a few uA of kick, stronger only adds overshoot
XMNK kick pdb_h vn avss sg13_hv_nmos w=1u l=1u $ cuts the kick in power-down

* Source the amplifier currents, 1 uA each
XMPEA ea_feed vp avdd avdd sg13_hv_pmos w=1u l=2u $ two 0.5 uA units make 1 uA
XMPEB ea_feed vp avdd avdd sg13_hv_pmos w=1u l=2u $ second unit
* Cut the amplifier feed at its source while the core sleeps, or it flows into the clamped bias_ea
XMPES bias_ea core_pd_h ea_feed avdd sg13_hv_pmos w=1u l=0.45u $ minimum L, drops a few millivolts at 1 uA
XMPBA bias_buf vp avdd avdd sg13_hv_pmos w=1u l=2u $ two 0.5 uA units make 1 uA
XMPBB bias_buf vp avdd avdd sg13_hv_pmos w=1u l=2u $ second unit

* Bias the DVDD detector of lw_ctl
XMPC bias_ctl vp avdd avdd sg13_hv_pmos w=0.5u l=10u $ 36 to 60 nA, lifts dvdd_low in about 2 us and costs nothing asleep

* Mirror the core sense current
* Copy the sense current four times over, so that the detector node swings four times faster.
* With a 1:1 copy the kick ended 0.2 us late at ff, -20 C on the extracted core, and VREF
* overshot by 33 mV.
XMPSD sense sense avdd avdd sg13_hv_pmos w=1u l=4u $ holds sense 0.7 to 1 V below AVDD at 250 nA
XMPSC1 detect sense avdd avdd sg13_hv_pmos w=1u l=4u $ four units copy 4:1
XMPSC2 detect sense avdd avdd sg13_hv_pmos w=1u l=4u $ same copy unit
XMPSC3 detect sense avdd avdd sg13_hv_pmos w=1u l=4u $ same copy unit
XMPSC4 detect sense avdd avdd sg13_hv_pmos w=1u l=4u $ same copy unit

* Bleed 78 nA from the sense diode
* Bias the diode within about 0.6 us of a wake-up, so that the detector follows the core current
* while the cell comes up instead of waiting for that current to pull sense down from AVDD.
* The threshold below carries four times the same bleed.
XMNBL sense vn avss avss sg13_hv_nmos w=2.5u l=4u $ 78 nA, one threshold unit

* Compare against about 90 nA of sense current, about 78 nA once released
* Size the sinks by simulation, because narrow devices and the drain voltage move their
* currents well away from the width ratio.
XMNT1A detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ eight units of 78 nA, four for the bleed and four for the release
XMNT1B detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ same threshold unit
XMNT1C detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ same threshold unit
XMNT1D detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ same threshold unit
XMNT1E detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ same threshold unit
XMNT1F detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ same threshold unit
XMNT1G detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ same threshold unit
XMNT1H detect_sink vn avss avss sg13_hv_nmos w=2.5u l=4u $ same threshold unit
XMNT2A hold vn avss avss sg13_hv_nmos w=1u l=10u $ hysteresis, four units of about 13 nA
XMNT2B hold vn avss avss sg13_hv_nmos w=1u l=10u $ same hysteresis unit
XMNT2C hold vn avss avss sg13_hv_nmos w=1u l=10u $ same hysteresis unit
XMNT2D hold vn avss avss sg13_hv_nmos w=1u l=10u $ same hysteresis unit
XMNH detect_sink dead hold avss sg13_hv_nmos w=4u l=1u $ switch, wide for the 4:1 copy

* Hang the sinks below a cascode
* Keep the swing of detect off the sinks' drains, whose gates are vn. Without the cascode, detect
* falling as the core went to sleep in hold moved vn by 35 mV, the buffer's bias with it, and VREF
* by 1.5 mV. The cascode's gate is the amplifier bias, which is up before the cell conducts.
XMNCD detect bias_ea detect_sink avss sg13_hv_nmos w=8u l=1u $ 0.7 uA in weak inversion, leaves the sinks 0.15 to 0.19 V, above the 0.1 V they need

* Decide on start-up
* Keep the inverters long, their inputs move slowly
XMPI dead detect avdd avdd sg13_hv_pmos w=0.5u l=2u $ long, limits the crossing current
XMNI dead detect avss avss sg13_hv_nmos w=0.5u l=2u $ limits the crossing current
* Trip low on the flag
XMPF running flag avdd avdd sg13_hv_pmos w=0.5u l=8u $ weak pull-up, so running trips low early on the flag
XMNF running flag avss avss sg13_hv_nmos w=0.5u l=0.45u $ strong pull-down, weak pull-up

* Enable the core start-up once the multiplier runs and while the core is awake
* Wait for the flag to clear so that the multiplier's start-up overshoot stays out of the core.
* The flag is high in power-down, which also disables it there. While the core sleeps in hold the
* multiplier runs, so core_pdb_h disables it, and a refresh enables it at once.
XMPNA enable_b dead avdd avdd sg13_hv_pmos w=0.5u l=1u $ NAND of dead, running and core_pdb_h, drives one 1u gate
XMPNB enable_b running avdd avdd sg13_hv_pmos w=0.5u l=1u $ NAND of dead, running and core_pdb_h, drives one 1u gate
XMPNC enable_b core_pdb_h avdd avdd sg13_hv_pmos w=0.5u l=1u $ NAND of dead, running and core_pdb_h, drives one 1u gate
XMNNA enable_b dead stack avss sg13_hv_nmos w=0.5u l=1u $ NAND of dead, running and core_pdb_h, drives one 1u gate
XMNNB stack running stack_awake avss sg13_hv_nmos w=0.5u l=1u $ NAND of dead, running and core_pdb_h, drives one 1u gate
XMNNC stack_awake core_pdb_h avss avss sg13_hv_nmos w=0.5u l=1u $ NAND of dead, running and core_pdb_h, drives one 1u gate

* Source 1 uA into the core while enabled
XMPTA start_feed vp avdd avdd sg13_hv_pmos w=1u l=2u $ two 0.5 uA units make about 1 uA of start current
XMPTB start_feed vp avdd avdd sg13_hv_pmos w=1u l=2u $ second unit
* Cut the start feed at its source while the core sleeps
XMPTS feed core_pd_h start_feed avdd sg13_hv_pmos w=1u l=0.45u $ minimum L, drops little
XMPSW start enable_b feed avdd sg13_hv_pmos w=1u l=0.45u $ minimum L, drops little

* Taper the kick
* Sink twelve times the sense current from the start pin, so that the kick fades while the cell
* comes alive and has ended at about 80 nA of sense current, just before the release. A kick that
* is cut while it still flows lets the amplifier's output gate jump up, and vref_core then falls by
* 57 to 76 mV before the loop takes over.
XMPCA taper_copy sense avdd avdd sg13_hv_pmos w=1u l=4u $ four units copy the sense diode 4:1, as for the detector
XMPCB taper_copy sense avdd avdd sg13_hv_pmos w=1u l=4u $ same copy unit
XMPCC taper_copy sense avdd avdd sg13_hv_pmos w=1u l=4u $ same copy unit
XMPCD taper_copy sense avdd avdd sg13_hv_pmos w=1u l=4u $ same copy unit
XMPCS taper enable_b taper_copy avdd sg13_hv_pmos w=1u l=0.45u $ switch, the copies draw nothing once released
XMNRA taper vn avss avss sg13_hv_nmos w=2.5u l=4u $ four bleed units take back the copied bleed
XMNRB taper vn avss avss sg13_hv_nmos w=2.5u l=4u $ same bleed unit
XMNRC taper vn avss avss sg13_hv_nmos w=2.5u l=4u $ same bleed unit
XMNRD taper vn avss avss sg13_hv_nmos w=2.5u l=4u $ same bleed unit
XMNTD taper taper avss avss sg13_hv_nmos w=2u l=4u $ diode of the taper mirror, small gate area so the taper follows within tens of ns
XMNKA start taper avss avss sg13_hv_nmos w=2u l=4u $ three units sink twelve times the sense current
XMNKB start taper avss avss sg13_hv_nmos w=2u l=4u $ same sink unit
XMNKC start taper avss avss sg13_hv_nmos w=2u l=4u $ same sink unit
XMNTC taper enable_b avss avss sg13_hv_nmos w=1u l=0.45u $ holds the taper off once released and in power-down

* Hurry the amplifier's bias
* Add about a quarter to the amplifier bias while the cell is still off, and fade it with the taper
* before about 30 nA of sense current. The amplifier's bias nodes then settle sooner after a release,
* which wins back the time that the gentler hand-over takes.
XMPBO boost vp avdd avdd sg13_hv_pmos w=1u l=4u $ about 0.25 uA, a larger boost lifts the ff_hot overshoot
XMPBS bias_ea enable_b boost avdd sg13_hv_pmos w=1u l=0.45u $ switch, open once released
XMNBA boost taper avss avss sg13_hv_nmos w=2u l=4u $ two taper units sink eight times the sense current
XMNBB boost taper avss avss sg13_hv_nmos w=2u l=4u $ same sink unit

* End the kick
* Shunt the kick as soon as the detector node moves, ahead of the inverters, and clamp it once
* released. A kick that outlives the release holds vref_core about 100 mV high.
XMNSHUNT start detect avss avss sg13_hv_nmos w=1u l=0.45u $ conducts from about 0.6 V on detect
XMNSTOP start enable_b avss avss sg13_hv_nmos w=1u l=0.45u $ holds start at AVSS once released

* Hold power-down
XMPP1 vp pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ power-down switch, minimum size, no current once settled
XMNP1 vn pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ power-down switch, minimum size, no current once settled
XMNP4 bias_buf pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ power-down switch, minimum size, no current once settled

* Hold the core's share asleep in power-down and in hold
XMPP2 sense core_pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ sleep switch, minimum size, no current once settled
XMNP2 detect core_pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ sleep switch, minimum size, no current once settled
XMNP5 detect_sink core_pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ sleep switch, minimum size, no current once settled
XMNP3 bias_ea core_pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ sleep switch, minimum size, no current once settled
XMPP3 feed core_pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ sleep switch, minimum size, no current once settled
XMPP4 taper_copy core_pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ sleep switch, minimum size, no current once settled
XMPP5 boost core_pdb_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ sleep switch, minimum size, no current once settled

* Wire loads
XCW1 bias_ea avss cparasitic c=30f $ estimated route to the core amplifier
XCW2 bias_buf avss cparasitic c=30f $ estimated route to the buffer
XCW3 sense avss cparasitic c=30f $ estimated route to the core sense units
XCW4 start avss cparasitic c=30f $ estimated route to the core amplifier
.ends lw_bias
