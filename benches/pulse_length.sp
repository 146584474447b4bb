* END OF ONE PULSE
* Included inside a control block once the vector carrier holds the carrier period. A count is three
* carrier periods, and ENV3 falls within stop + 3.5 counts and 0.6 ns of the first trig edge at every
* corner, so pulse_end lies at least half a count and 0.4 ns after it. Start and Stop are read back
* from their pin sources.
let stop_count = (@vstop0[dc] + 2 * @vstop1[dc] + 4 * @vstop2[dc] + 8 * @vstop3[dc]) / @vbench[dc]
let trig_source = @vtrig[pulse]
let pulse_end = trig_source[2] + 1e-9 + (stop_count + 4) * 3 * carrier
