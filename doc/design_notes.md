# Design notes

Each failure met while building the first cut, with its cause and its fix.

## Sense stage

**Clamp amplifier latched up at SE.** In the first draft the bitline rose 120 mV above VCLAMP just after SE and stayed there. The amplifier's diode node X floated up toward VDD while SE was low, so for the first 100 ps only the VCLAMP-side input device pulled on FG. FG dipped, the feed turned hard on and the bitline rose beyond the input pair's common-mode range, where the BL-side device enters triode and the loop loses its gain. Fix: X is parked at VBP together with FG, and the PMOS loads take their source from a switched node, so the amplifier starts balanced.

**Parking X pumped current into VBP.** Parking the diode node while its PMOS load stayed on VDD let 32 diodes push about 15 uA each into the VBP replica, which rose from 0.70 V to 0.82 V. Fix: the load source switch (MSL) above, which also removes that idle current.

**Feed too small for the typical cell current.** With a 2 um / 0.26 um feed the cell-side gate had to fall to 0.31 V at tt, the feed left saturation and the bitline sat 150 mV below the clamp. Fix: 6 um / 0.13 um feed and mirror, which keep the overdrive under the 0.23 V across the feed up to the ff cell current.

**Two-pole loop unstable, then slow.** With no compensation the loop had -13 degrees of phase margin. A series RC from FG to VDD made it stable but put a slow doublet in the step response: the bitline fell 300 mV at word-line rise and took 0.8 ns to recover. Fix: Miller compensation from BL to FG (cap_cmim with an rppd nulling resistor) and a bleed raised from 5 uA to 15 uA, which brings the bleed-only side from 22 to about 50 degrees at tt.

**Bias draft left VBN open.** The first bias subcircuit had IBN and VBN as separate ports with nothing between them, so every tail and bleed saw a floating gate. Fix: the IBN pin is the diode's gate and drain, VBN.

## Array

**Minimum precharge restored too slowly.** A 0.15 um precharge PMOS is about 30 kohm at ss, so a written bitline took 3 ns to come back within 5 mV of VCLAMP against a 1.5 ns target. Fix: 1.0 um switches. The equaliser stays minimum, since it does not speed the final approach, and the dummies are 0.6 um, about half of switch plus equaliser.

**Write-margin flip detected too early.** The first write-margin deck took the flip where Q - QB changes sign, which happens before the cell regenerates. Fix: the flip is where Q - QB passes the opposite half supply.

**Lost SNM lobe read as a small positive margin.** The square search first looked past the far stable point. Fix: each lobe is searched on its own side of the rotated axis, so a monostable cell reads negative.

**Cell current ratio from ff to ss.** No sizing brought the ff current under 2.5 times the ss current at 105 C (2.58 to 2.67 for pull-downs of 0.2 to 0.5 um and access lengths of 0.13 to 0.2 um). The ratio is set by process and supply. The 0.4 um pull-down gives 2.47 against ss at -40 C.

## Macro runs

**Operating point at power-up did not converge.** The first pilot spent over eight minutes in gmin stepping at t = 0 with every supply at 0 V. Fix: the macro, access and standby runs start from 0 V with `uic`, which is the true state of a macro before power-up.

**Timestep too small during the supply ramp.** With ngspice's default tolerance the pilot stopped at 6 ns, during the VDD ramp. Fix: `reltol=1e-4` with Gear integration for every run.

**Access bench stuck in the operating point.** Starting the whole macro from an operating point left 256 symmetric cells balanced between their states, and source stepping did not finish. Fix: the access bench powers up like the macro bench and waits 300 ns for VBN before its first cycle.
