* stiloop: the top level of the modulator.
* Ports: vdd vss | inp inn: detector current in (positive into inp) | clk: 256 kHz | rst: active
* high, 4 cycles at power-up | t4..t0: trim code, two's complement (1 nA a step, t4 = -16) |
* vrefp vrefn: DAC references (vcmo +/- 0.3 V) | vtrimp vtrimn: trim references (0.3 V apart) |
* vcmi: INT1 input common mode (0.3 V) | vcmo: output common mode (vdd/2) | ib1 ib2: 5 uA bias
* currents into the pins (OTA1, OTA2; each OTA mirrors its own) | bs: the bitstream (1 = a packet
* removed from the p side).
* Blocks: clkgen (phases), int1 (OTA1, C_int1, DAC1, trim), int2 (OTA2, C_int2, C_s2, DAC2),
* comp (StrongARM and SR latch), the gate that holds bs at 0 during rst, and one dacdrv whose
* reference enables serve both DACs (the same logic function: one copy, not two).
.subckt stiloop vdd vss inp inn clk rst t4 t3 t2 t1 t0 vrefp vrefn vtrimp vtrimn vcmi vcmo ib1 ib2 bs
* INT1 is expanded first in every deck (design review N2): the kit draws each device's mismatch
* as ngspice expands the subcircuits, in netlist order, so with INT1 first its devices draw the
* same numbers here as in the whole circuit and the block runs at the same corner and sample
XI1 inp inn x1p x1n vrefpl vrefnl vtrimp vtrimn vcmi vcmo ib1 ea eab eb ebb t4 t3 t2 t1 t0
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd vss int1
XCLK clk rst phi1o phi1bo phi1do phi1dbo phi2o phi2bo phi2do phi2dbo phic vdd vss clkgen
* clock lines (design review L5): each phase runs from clkgen's buffers across the core to DAC1,
* the twenty trim groups, OTA1's CMFB and INT2, about 500 um of Metal2 (phi1, phi2 and
* complements) or 600 um (the delayed phases, which also reach every trim bottom plate) at 0.3 um:
* 200 Ohm (2,000 squares at the kit's 0.088-0.103 Ohm/sq, lumped at the driver: pessimistic for
* the edge) and 50 / 60 fF at 0.1 fF/um; the strobe's 20 um stays in comp's own load
Rlphi1 phi1o phi1 200
Rlphi1b phi1bo phi1b 200
Rlphi2 phi2o phi2 200
Rlphi2b phi2bo phi2b 200
Rlphi1d phi1do phi1d 200
Rlphi1db phi1dbo phi1db 200
Rlphi2d phi2do phi2d 200
Rlphi2db phi2dbo phi2db 200
Clphi1 phi1 vss 50f
Clphi1b phi1b vss 50f
Clphi2 phi2 vss 50f
Clphi2b phi2b vss 50f
Clphi1d phi1d vss 60f
Clphi1db phi1db vss 60f
Clphi2d phi2d vss 60f
Clphi2db phi2db vss 60f
* DAC reference lines: each pin reaches DAC1 and DAC2 through rhigh 0.5u x 7.35u (21-35 kOhm over
* the corners, 24 kOhm at typical). At phi2d one side of DAC1 rises to vrefp through its PMOS
* switch and the other falls to vrefn through its NMOS switch; at unequal speeds those two
* transfers of 352 fC left a common-mode charge on INT1's summing nodes for about 15 ns, a glitch
* of up to 40 mV on x1's common mode every cycle (cm bench, ss_1p08V_m40C; 5-40 mV over the four
* corners, 4-10 mV with the resistors; docs/design-notes/cm-peak.md). Through the line
* resistors both sides move with about the same time constant, 586 fF x 24 kOhm = 14 ns,
* settled long before the phase ends. DAC2's edges slow with them too (INT2's glitch at phi2d
* 13-34 mV without them, 5-10 mV with them)
XRLP vrefp vrefpl vss rhigh w=0.5u l=7.35u
XRLN vrefn vrefnl vss rhigh w=0.5u l=7.35u
XI2 x1p x1n x2p x2n vrefpl vrefnl vcmo ib2 ea eab eb ebb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd vss int2
XCMP x2p x2n phic q qb vdd vss comp
* bs held at 0 while rst is high: bsb = NAND(q, rstb), bs = NOT bsb. qb is left unloaded but for
* its wire, so that the latch powers up to a defined side instead of a numerical balance.
XIR rst rstb vdd vss inv
XNB q rstb bsb vdd vss nand2
XIB bsb bs vdd vss inv
* DAC reference enables for DAC1 and DAC2 (ea = phi1d.bs + phi2d.bsb, eb the other way);
* each line drives four tgates (cells/tgate.spice, about 10 fF of gate) and its wire
XDD bs bsb phi1d phi2d ea eab eb ebb vdd vss dacdrv
* estimated wire loads: bs runs to the pin and bsb to the DAC driver (about 50 um of Metal2 at
* 0.1 fF/um); the four enables run from the driver to both DACs across the core (about 150 um);
* x1 runs from INT1 to INT2 (about 60 um), x2 to the comparator (20 um)
Cwbs bs vss 5f
Cwbsb bsb vss 5f
Cwea ea vss 15f
Cweab eab vss 15f
Cweb eb vss 15f
Cwebb ebb vss 15f
Cwx1p x1p vss 6f
Cwx1n x1n vss 6f
Cwx2p x2p vss 2f
Cwx2n x2n vss 2f
* the reference lines beyond their resistors run to both DACs, about 100 um each
Cwvrefpl vrefpl vss 10f
Cwvrefnl vrefnl vss 10f
Cwq q vss 2f
Cwqb qb vss 2f
.ends stiloop
