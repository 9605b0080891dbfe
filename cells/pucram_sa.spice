* pucram_sa: isolated-bitline latch sense amplifier
.subckt pucram_sa dl dlb sae pre_b cal calb q qb na nb vdd vss
* data-line precharge and equalize. They also serve calibration: cal and calb are not used inside. With
* cal = 1 every column select is off and the data lines are precharged and shorted by XMEDL, as in a
* read, and float at that level once pre_b rises, as a read's data lines do; a short held through sae
* made the calibration fire differ from a read (design failures, calibration one code off)
XMPDL dl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores dl (colmux junctions, stub) in the low clock half; L 0.25 for standby leakage
XMPDLB dlb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of XMPDL
XMEDL dl pre_b dlb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equalizes dl/dlb to well under the offset
* input pass gates, open while saep = 0 (saep follows sae through the local buffer below)
XMPA dl saep na vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the node (85 fF at tt, trim bench) an RC the split waits for; L 0.15: on (saep low) in every standby state
XMPB dlb saep nb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMPA
* pass-gate dummies: a pfet on each side of each pass gate, source and drain on its node, gate on saepb
* (saep's complement, from a local inverter skewed to trip low): as saep rises and the pass gate turns off,
* the dummies' channels form and draw from dl and na what the pass gate's channel and overlap put on them
XMSCN saepb saep vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 x the pull-up: saepb falls early on saep's rise, with the pass gates' turn-off
XMSCP saepb saep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width: restores saepb at the fire's end; on in standby (saep low), so L 0.15
XMDA na saepb na vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 0.4 of the pass gate: na rose 6 mV at the pass gate's turn-off at ff, 125 C, 1.98 V (scratch runs of the amplifier's bench)
XMDB nb saepb nb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of XMDA
XMDDA dl saepb dl vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ the data line's side: dl is light in calibration (selects off), so it took the larger kick (125 mV with no dummy)
XMDDB dlb saepb dlb vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ twin of XMDDA
* latch-node precharge and equalize. A fire leaves one node at vss and the other below vdd, and what the low
* clock half leaves of that difference is carried into the next read as an offset that follows the last
* decision (design failures, read history on the latch nodes). On the 150 fF node of the first trims the
* 0.84/0.42 um first sizes left 0.89 mV at ss, -40 C, 1.62 V and 1.68/1.68 um was used; on today's node of
* 85 fF at tt 0.84/0.84 um restores it (amplifier bench, history_uv) and lifts the nodes less as pre_b rises.
XMPNA na pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the fired node (85 fF at tt) to vdd within the low clock half at ss, -40 C; 0.84 um: its turn-off lifts the nodes less than 1.68 um; L 0.25 for standby leakage
XMPNB nb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of XMPNA
XMENA na pre_b nb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equalizes na/nb: a difference decays at (1/Rp + 2/Re)/C (Rp, Re: precharge and equalizer), so it counts twice; 0.42 um on 150 fF left 0.89 mV
* precharge dummies: the precharge and equalizer pfets' turn-off as pre_b rises lifted na, nb, dl and dlb
* 78 mV over vdd at ff, 125 C, 1.98 V (scratch runs); a pfet on na and nb, source and drain on the node, gate
* on pre (pre_b's complement from a local inverter skewed to trip low), draws that charge back as pre falls
XMRIN pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 x the pull-up: pre falls early in pre_b's rise, while the precharge pfets release their channels
XMRIP pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; L 0.25: off in standby if the clock stops high
XMKA na pre na vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 0.75 of XMPNA and XMENA's 1.68 um on na, the remainder to reach the settled level near vdd
XMKB nb pre nb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ twin of XMKA
* no dummy on dl or dlb for the precharge: XMKDA/B (0.75/0.25 um, as XMKA) drew 23 mV more from the light data line
* of a calibration fire than from a read's (start match 22.7 mV at ff, 125 C, 1.98 V; 18.1 mV without them;
* amplifier bench), and the reads' data lines lie on bitlines whose own precharge sets their level
* cross-coupled latch
* At ss, -40 C, 1.62 V the nfets' threshold (0.70 V at L 0.5) and the pfets' (0.98 V at L 0.25) add to more than
* the supply: both nodes fall to near 0.7 V with the pfets off and the nfet pair alone regenerates, in weak
* inversion, so a split under about 0.5 mV is not decided before dlat closes and dout keeps the last read's data
* (read history 0.72 mV in the trim bench at ss, -40 C in the CI run of 9f6f846; design failures, read history from dout): open
XMNA na nb tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6.0 um: twice the gm at that level for about 12 fF more gate on the other node (estimate from the added 1.5 um2 of gate) (read history at ss, -40 C 0.17 mV, resolve 1.03 ns against 1.34); area 3.0 um2, half the first cut's offset variance
XMNB nb na tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twin of XMNA
XMLA na nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the winning node; L 0.25: off with the full supply across it while a decided latch is held with the clock stopped high; 2.0 and 4.0 um left the ss read history at 1.09 and 1.08 mV (the dead zone is the pair's thresholds, not the width)
XMLB nb na vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMLA
* sense enable, break before make. sae's own edge is slow (about 0.5 ns at ss, -40 C), and the pass gates
* turn off at a point on it that moves with |Vtp| and with the latch nodes' lift above vdd (below mid-rail
* at ss, -40 C, near 0.8 of the supply at ff, 125 C), so no inverter on sae itself can follow them.
* A local buffer gives the pass gates a sharp edge (saep), and the tail's gate follows saep through two
* inverters of its own, so the pass gates are off before the tail conducts, in reads and in calibration
* alike; the latch then resolves from the charge held on na/nb alone
XMSAN saex sae vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 x the pull-up: trips early on sae's slow rise
XMSAP saex sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only restores saex at the fire's end; L 0.25 as the others
XMSBN saep saex vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width: only reopens the pass gates at the fire's end
XMSBP saep saex vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ closes both pass gates (about 8 fF with the next gate) in about 0.1 ns at ss, -40 C; L 0.25 off in standby
XMTD1N saeb saep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width: a weak pull-down against the wide pull-up, so saeb falls late in the saep rise
XMTD1P saeb saep vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the first cut's 1.68/0.25 um strength (4 x n): trips high on the saep rise, after the pass gates turn off; L 0.15 (on in standby, saep low): a third of the channel charge that saep's fast edge threw onto saeb (157 mV over vdd at ff, 125 C, 1.98 V with 1.68/0.25 um)
XMTD2N saet saeb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the 3.0 um tail gate only; ends the fire with sae
XMTD2P saet saeb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2 x n: raises the tail gate; L 0.25 off in standby
XMPT tail pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width: sets the tail to vdd in every precharge, so the latch starts each fire alike, however long since its last; L 0.25 as the others
* tail dummies: with XMPT alone the tail floated 40 mV over vdd once pre_b rose (XMPT's channel released onto it)
* and saet's rise through XMT's drain overlap lifted it to 125 mV over vdd at ff, 125 C, 1.98 V (amplifier bench,
* terminal span 2105 mV across XMNA). A pfet on pre draws XMPT's channel back as pre_b rises; an nfet on saex
* (which falls before saet rises) takes from the tail what XMT's overlap puts on it
XMKT tail pre tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, L 0.18: about 0.7 of XMPT's channel, as XMKA is of the node precharge; source and drain on the tail, so no standby leakage
XMT tail saet vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fires the pair; sets the resolve time at ss; 3.0 um and XMTD2 0.64/1.26 um (4.0 and 0.84/1.68 before): 541 fJ a read at tt against 562 (trim bench), break-before-make margin 36 ps at ff, 125 C, 1.98 V against 41 (amplifier bench)
XMNT tail saex tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ both overlaps on the tail: 1.5 um matches XMT's 3.0 um drain overlap; saex falls early, so the tail dips before saet lifts it back
* output buffers: low before a fire, q = 1 when dl won
XMQN q nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the dout latch gate; least load on nb
XMQP q nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises q fast; L 0.25 for standby leakage
XMQBN qb na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMQN
XMQBP qb na vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of XMQP
.ends pucram_sa
