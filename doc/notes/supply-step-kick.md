# A supply step kicks vbn

After a supply step of 0.24 V in 50 ns at code 512, the LO frequency carries a tail of 0.06 to 0.08 % that decays with the reference diode's time constant. At fast (1.32 to 1.08 V) it is still 0.021 % low 8 µs after the step and reaches 0.02 % at 8.7 µs; at tt and slow (1.08 to 1.32 V) it is 0.017 and 0.016 % high at 8 µs and within 0.02 % at 7.5 and 7.2 µs (supply_step, whole LO with the extracted core and the other blocks as schematics, run to 41 µs; design note Ramp current settles slowly after a code change, section Results). The plan asks for 0.02 % at 8 µs at every corner. The bench as it stands, 13 µs long, reads only 0.006 % at 8 µs at fast, because its final value lies in the tail.

Cause: vbn follows the supply. At fast it falls by 82 µV within 0.5 µs of the step, vcn by 91 µV, and both recover only through the reference diode, with τ = 8.5 µs; pgate, discharge_gate, sum and mirror_drain settle within 1 µs. Nodes that follow vdd couple charge into vbn, vcn and iref, and what reaches vcn and iref flows through the reference cascode into vbn, since iref is fed by a current source.

An AC run at fast tells the paths apart. It holds the LO still (latch out, chg at 0.9 V, chgb at 0 V, ramp at 0.55 V, code 512), takes lo_core as extracted for the supply_step run and the other blocks as schematics, and drives the supply through the bench's 0.5 Ω. At 200 kHz, ten times vbn's corner, vbn moves 3.73 × 10⁻⁴ of the supply, close to the transient's 3.4 × 10⁻⁴ (82 µV over 0.24 V). Each path was then cut alone, either by moving the source of the PMOS that ties its node to vdd onto a DC copy of the supply, or by removing its extracted wiring capacitance to vbn, vcn and iref:

| Path cut | vbn over supply | Share of the kick |
|---|---|---|
| none | 3.73 × 10⁻⁴ | |
| the off bits' nodes: dumps of bits 4 to 9 on a fixed supply | 2.49 × 10⁻⁴ | 33 % |
| vcp, the PMOS cascode bias line: xbias_diode on a fixed supply | 2.52 × 10⁻⁴ | 32 % |
| vcp's wiring alone: 22.6 fF to vbn, 15.9 fF to vcn | 3.09 × 10⁻⁴ | 17 % |
| vbp, through lo_bias's cascode gate: its diode on a fixed supply | 2.82 × 10⁻⁴ | 24 % |
| fine_pgate, the turn-around: both PMOS on a fixed supply | 3.12 × 10⁻⁴ | 16 % |
| fine_pgate's wiring alone: 14.6 fF to iref, 2.7 fF to vcn | 3.43 × 10⁻⁴ | 8 % |
| the off bits' wiring alone: 3.2 to 5.1 fF each to vcn | 3.42 × 10⁻⁴ | 8 % |
| all wiring from vbn, vcn and iref to any net but vss | 2.38 × 10⁻⁴ | 36 % |

The shares of the four nodes add up to about the whole kick. The rest of each node's share, beyond its wiring, is the gate-drain overlap of the devices that it shares with vbn or vcn: xbias_sink (40 µm, gate vbn, drain vcp), the bit cascodes (gate vcn), lo_bias's cascode (10 µm) and the fine feed cascode.

Fix, not made: the smallest is in the layout of lo_core alone. Keeping the vcp and fine_pgate tracks away from vbn, vcn and iref, or putting the vss track between them, removes about 25 % of the kick. The tail's amplitude scales with the kick and its time constant does not change, so at fast it would be about 0.016 % off at 8 µs and within 0.02 % at 6.3 µs, scaled from the fitted tail and not simulated. Putting the off bits' dumps on a node that does not follow vdd would remove a third more and would also shrink the code steps' kicks, at the cost of a circuit change and of a supply for the dumped current. Either change alters the code steps' tails as well, so code_jump and code_settle are to be run again with it.
