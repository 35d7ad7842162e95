.subckt cp upb dnb turnoff turnoffb vctrl ib trim0 trim1 trim2 vdd vss
* SWITCH DRIVERS
* The detector's two requests and its common turn-off node reach each output
* switch through one NOR2, and the up side through one inverter more. Every
* driver device is ten times the kit cells' W*L and longer than minimum, since
* a delay difference between the up and down paths is a static phase error.
xdnp1 dnp1 turnoff vdd vdd sg13_lv_pmos w=12u l=0.2u ng=2
xdnp2 dngate dnb dnp1 vdd sg13_lv_pmos w=12u l=0.2u ng=2     $ the request next to the output, for its edge
xdnn1 dngate dnb vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xdnn2 dngate turnoff vss vss sg13_lv_nmos w=5.6u l=0.2u ng=1  $ opens the down switch; 5.6 um centres the static error over the corners
xupp1 upp1 turnoff vdd vdd sg13_lv_pmos w=12u l=0.2u ng=2
xupp2 upon upb upp1 vdd sg13_lv_pmos w=12u l=0.2u ng=2
xupn1 upon upb vss vss sg13_lv_nmos w=8u l=0.2u ng=1
xupn2 upon turnoff vss vss sg13_lv_nmos w=8u l=0.2u ng=1
xupin upgate upon vss vss sg13_lv_nmos w=6u l=0.2u ng=1      $ low sends the up current to vctrl
xupip upgate upon vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1

* DUMP SWITCH DRIVERS
* Each source keeps a path at both ends of a pulse. The dump switch opens one
* stage after its output switch has closed, and closes again one stage before
* the output switch opens, since a source left without a path charges its own
* node and then empties it into vctrl.
xudp1 udp1 upgate vdd vdd sg13_lv_pmos w=12u l=0.2u ng=2
xudp2 updumpgate turnoff udp1 vdd sg13_lv_pmos w=12u l=0.2u ng=2  $ low sends the up current to the dump
xudn1 updumpgate upgate vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xudn2 updumpgate turnoff vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xddn1 ddn1 dngate vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xddn2 dndumpgate turnoffb ddn1 vss sg13_lv_nmos w=10u l=0.2u ng=2  $ high pulls the down current from the dump
xddp1 dndumpgate dngate vdd vdd sg13_lv_pmos w=8u l=0.2u ng=1
xddp2 dndumpgate turnoffb vdd vdd sg13_lv_pmos w=8u l=0.2u ng=1

* REFERENCE
* The diode has 34 fingers, which puts the pump 6% above its 200 uA nominal at code 3 and centres the loop
* bandwidth in its 3 to 6 MHz window over every lock point (model bench).
* The top trim group has 88 fingers where binary weights ask for 80, because the switches' drop at 320 uA takes
* about 6% off the current per finger.
xnref ib ib vss vss sg13_lv_nmos w=34u l=1u ng=34       $ 1 um fingers like every mirror finger, for output resistance
cw_ib ib vss 12f                                          $ wire estimate, 120 um of Metal2 along the mirror row

* TRIM GATES
* Each trim bit switches the gates of its output and replica fingers together, so no switch sits in the current path.
xt0inv t0b trim0 vdd vss sg13g2_inv_1
xt1inv t1b trim1 vdd vss sg13g2_inv_1
xt2inv t2b trim2 vdd vss sg13g2_inv_1
xt0pass g0 trim0 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ switches gates only, so minimum size
xt1pass g1 trim1 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2pass g2 trim2 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt0off g0 t0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ holds an unused group off
xt1off g1 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2off g2 t2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DOWN SOURCE
xndbase sdn ib vss vss sg13_lv_nmos w=80u l=1u ng=80    $ 126 uA at code 0
xndt0 sdn g0 vss vss sg13_lv_nmos w=20u l=1u ng=20      $ 30.3 uA
xndt1 sdn g1 vss vss sg13_lv_nmos w=40u l=1u ng=40      $ 60.5 uA
xndt2 sdn g2 vss vss sg13_lv_nmos w=88u l=1u ng=88      $ 121 uA

* UP SOURCE
xpup sup pgate vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24   $ 0.5 um for headroom at vdd - 0.3 V
cw_pgate pgate vss 6f                                     $ wire estimate, 60 um of Metal2 to the replica

* STEERING SWITCHES
xpsout vctrl upgate sup vdd sg13_lv_pmos w=4u l=0.13u ng=4     $ halved from 8 um to cut charge injection at ss_hot
xpsdump dump updumpgate sup vdd sg13_lv_pmos w=4u l=0.13u ng=4  $ equal to the output switch, so the source sees one load in both states
xnsout vctrl dngate sdn vss sg13_lv_nmos w=4u l=0.13u ng=8     $ wide enough to keep the down source out of triode at 0.3 V
xnsdump dump dndumpgate sdn vss sg13_lv_nmos w=4u l=0.13u ng=8  $ equal to the output switch

* REPLICA BRANCH
* The output branch again, with its switches held closed and trimmed by the same bits.
* An equal replica matches the output sources better than a quarter-size one (1.7 against
* 2.3 uA of sigma between the up and down currents at vmid, 30 seeds at tt).
xrdbase rdn ib vss vss sg13_lv_nmos w=80u l=1u ng=80    $ equal to each output group, same finger width
xrdt0 rdn g0 vss vss sg13_lv_nmos w=20u l=1u ng=20
xrdt1 rdn g1 vss vss sg13_lv_nmos w=40u l=1u ng=40
xrdt2 rdn g2 vss vss sg13_lv_nmos w=88u l=1u ng=88
xrup rup pgate vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24    $ equal to the up source
xrpsw replica vss rup vdd sg13_lv_pmos w=4u l=0.13u ng=4  $ equal to the PMOS switch, held on
xrnsw replica vdd rdn vss sg13_lv_nmos w=4u l=0.13u ng=8  $ equal to the NMOS switch, held on

* AMPLIFIER BIAS
xnpb pbias ib vss vss sg13_lv_nmos w=4u l=1u ng=4        $ 5.9 uA for the PMOS tails
xppb pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1    $ same size as the PMOS tails

* REPLICA AMPLIFIER
* Both input pairs feed one output, so the gain holds from 0.3 V to vdd - 0.3 V.
* The PMOS pair is long and narrow to raise its source, which keeps its output device out of triode with pgate near 0.8 V at ff_cold.
* Miller compensation across the replica PMOS keeps the loop stable with the up source gates on pgate.
xa1nt a1ns ib vss vss sg13_lv_nmos w=4u l=1u ng=4        $ 5.9 uA
xa1n1 a1nl replica a1ns vss sg13_lv_nmos w=2u l=0.5u ng=1  $ NMOS pair, active in the upper part of the range
xa1n2 pgate vctrl a1ns vss sg13_lv_nmos w=2u l=0.5u ng=1
xa1pl1 a1nl a1nl vdd vdd sg13_lv_pmos w=4u l=2u ng=1      $ 2 um long for output resistance
xa1pl2 pgate a1nl vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xa1pt a1ps pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1    $ 5.9 uA
xa1p1 a1pl replica a1ps vdd sg13_lv_pmos w=1u l=3u ng=1    $ long and narrow, see above
xa1p2 pgate vctrl a1ps vdd sg13_lv_pmos w=1u l=3u ng=1
xa1nl1 a1pl a1pl vss vss sg13_lv_nmos w=2u l=2u ng=1      $ 2 um long for output resistance
xa1nl2 pgate a1pl vss vss sg13_lv_nmos w=2u l=2u ng=1
xccomp pgate replica cap_cmim w=18u l=18u                 $ 0.5 pF

* DUMP BUFFER
* The buffer absorbs the difference of the up and down currents while both sit on the dump. Its offset from vctrl
* moves charge into the filter at every pulse (about 1.5 ps of static error per mV), so it runs at 71 uA a tail for gm.
xa2nt a2ns ib vss vss sg13_lv_nmos w=48u l=1u ng=48      $ 71 uA
xa2n1 a2nl vctrl a2ns vss sg13_lv_nmos w=32u l=1u ng=8      $ NMOS pair, active in the upper part of the range, large for offset
xa2n2 dump dump a2ns vss sg13_lv_nmos w=32u l=1u ng=8
xa2pl1 a2nl a2nl vdd vdd sg13_lv_pmos w=24u l=2u ng=6      $ 2 um long for output resistance, wide for offset
xa2pl2 dump a2nl vdd vdd sg13_lv_pmos w=24u l=2u ng=6
xa2pt a2ps pbias vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12  $ 71 uA
xa2p1 a2pl vctrl a2ps vdd sg13_lv_pmos w=32u l=1u ng=8      $ PMOS pair, active in the lower part of the range, large for offset
xa2p2 dump dump a2ps vdd sg13_lv_pmos w=32u l=1u ng=8
xa2nl1 a2pl a2pl vss vss sg13_lv_nmos w=12u l=4u ng=3      $ 4 um long for output resistance and offset
xa2nl2 dump a2pl vss vss sg13_lv_nmos w=12u l=4u ng=3
xcdump dump vss cap_cmim w=26u l=26u                      $ 1 pF holds the dump node while the buffer slews
cw_dump dump vss 4f                                       $ wire estimate, 40 um of Metal2 to the buffer
.ends cp
