Design notes
============

Each entry gives a failure met while building the first transistor-level circuit, its cause and the fix.

Voorman local loop with an npn feedback device
  A two-transistor loop (input follower, feedback device pushing into the emitter node) latched in simulation. With only npn devices that loop is positive feedback. The V-I stage now has three devices a side: the input follower held at constant current, an error stage that inverts its collector, and the feedback device that supplies the resistor current from the gain-cell diode. A Miller capacitor across the error stage sets the loop's dominant pole.

Lead in the V-I current
  The gm phase read +7.5 deg at 1 GHz (a lead). The emitter-node capacitance (mostly the sink's drain) draws a current that the feedback device must supply along with the resistor current. A 160 fF capacitor across the diode nodes adds a lag with the same time constant; at tt the cell's phase error is now about +1 deg at 1 GHz.

Operating point of the whole filter
  ngspice's operating point failed (NaN in every node, then 'timestep too small' in the transient operating point) as soon as more than one Voorman cell shared a node, and took up to six minutes to fail. Two causes: the HBT self-heating nodes diverged from their default start, and the V-I loops have high-impedance nodes with no good starting point. Every block now gives `.nodeset` values for its thermal nodes (0) and its inner nodes (relative to vdd). The input cell takes its lower input common mode as a parameter, because a start point written for the ladder level also failed there. The whole filter's operating point now converges in about 3 s at tt.

Start-up bench and nodesets
  The tuning block's power-up transient stopped at its first point once the block carried operating-point nodesets, because ngspice applies them to the `uic` start. The start-up bench runs on a copy of the cells without `.nodeset` lines.

Floating loop net in a stand-in bias block
  A stand-in reference with its loop ports tied by a resistor to each other left the net floating, and the matrix went singular. The stand-in is no longer used; the real tuning block closes the loop.

Reference start-up hung at a tenth of its current
  The start-up kick released within nanoseconds, but the compensation capacitor on the output device's gate needed about a microsecond to charge. The kick device now charges that capacitor directly, and the capacitor is 1 pF.

Reference loop with no drive at low current
  With both core diodes off the error amplifier's inputs were equal, so the loop could rest below 60 % of its current. One amplifier load is 5 % narrow and one core resistor 3 % short, so the amplifier pulls the current up there; the PTAT resistor absorbs the offset.

DAC 5 % high
  The cell drains sat at 2.1 to 2.4 V against a bias diode near 1 V. The bias mirror is trimmed to 7.6 um.

Bank drive 4 mV outside the rails
  The range_hi edge couples through the inverter's gate-drain capacitance. Not fixed (see the pending list).

Input buffer bandwidth
  Nx=1 followers gave -1 dB at 6.4 GHz into the input cell. The followers are Nx=3.

Output common mode out of range at the slow corner
  At 3.0 V and -40 C two Vbe drops leave too little shift for a 0.45 V output, and the sampler switch is nearly off at 0.45 V with vddd at 1.08 V (2.3 kohm). The output common mode is 0.25 V, the servo drives PMOS pull-ups into the shift nodes so it can move them both ways, and the second follower has a shunt-feedback output stage that sinks its current down to 0.2 V.

Output buffer flatness
  A 37 ohm output impedance against the sampler's real part gave 0.6 dB droop at 2 GHz; the shunt-feedback stage brought it to 0.06 dB. A 0.09 dB step at 4 to 20 MHz came from the sinks loading a 4 kohm shift resistor; the shift is now 40 kohm with 10 pF.
