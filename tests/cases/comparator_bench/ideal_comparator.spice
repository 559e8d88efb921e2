* while clk is high, q and qb slew to the decision on (inp - inn) - (tapp - tapn) with
* a 10 ps time constant, and while it is low they hold. o1 and o2 stand for the
* StrongARM's outputs: both high while clk is low, and o1 falls for a high decision.
.subckt comparator inp inn tapp tapn clk q qb ibias vdd vss
Bq vss q i = v(clk, vss) > v(vdd, vss) / 2 ? 1m * ((v(inp, inn) - v(tapp, tapn) > 0 ? v(vdd, vss) : 0) - v(q, vss)) : 0
Bqb vss qb i = v(clk, vss) > v(vdd, vss) / 2 ? 1m * ((v(inp, inn) - v(tapp, tapn) > 0 ? 0 : v(vdd, vss)) - v(qb, vss)) : 0
Bo1 vss o1 i = 1m * ((v(clk, vss) > v(vdd, vss) / 2 && v(inp, inn) - v(tapp, tapn) > 0 ? 0 : v(vdd, vss)) - v(o1, vss))
Bo2 vss o2 i = 1m * ((v(clk, vss) > v(vdd, vss) / 2 && v(inp, inn) - v(tapp, tapn) <= 0 ? 0 : v(vdd, vss)) - v(o2, vss))
Co1 o1 vss 10f
Co2 o2 vss 10f
Cq q vss 10f
Cqb qb vss 10f
Rq q vss 1g
Rqb qb vss 1g
Rbias ibias vss 10k
* the cell's inner nodes that the bench's nodesets name, each tied to vss
Rd1 d1 vss 1g
Rd2 d2 vss 1g
Rclkb clkb vss 1g
Rclki clki vss 1g
Rmq mq vss 1g
Rmqb mqb vss 1g
Rr r vss 1g
Rs s vss 1g
Rpp pp vss 1g
Rpn pn vss 1g
Rtl tl vss 1g
.ends
