# Decision margin

Every channel bench measures, for each comparator firing, the time from the decision reaching the controller to the clock edge that captures it, and prints the worst as decision_margin_ns.
Rows on channel_sine, channel_ripple and channel_dc (without mismatch and on both mismatch seeds) hold it to at least 0.64 ns at every corner.

## Where it is measured

Both times are taken at the controller's inputs, the outputs of the channel's input buffers (xdut.clk_in and xdut.decision_in), where they cross half of vddd.
Between these nodes and the routed netlist in d_cosim there are only the two adc_bridge instances, each with 50 ps, so the difference of the two times is the one that the controller's ports see.

- A firing that moves the decision input settles at its last crossing before the next firing, or at the StrongARM's resolution (outputs apart by half their swing) if that is later.
- A firing that leaves the decision input where it was has no crossing at the port. It is counted from the StrongARM's resolution plus the slowest resolution-to-port delay of the firings in the same run that moved the input, because the opposite decision would have moved it that late. A run in which no firing moves the input fails.
- A firing that never resolves before the capture edge, or whose level at the capture edge differs from the StrongARM's final state, reads negative.

In channel_dc at tt without mismatch (commit bed1bf6 on the design of commit 30633f8), 56 of the 142 firings left the decision input unchanged and took 0.290 ns of resolution-to-port delay, which moved the worst margin from 2.627 ns to 2.545 ns.

## The bar

The decision must reach the port by the routed controller's data path from the decision port to the capturing flip-flop, less that flip-flop's clock latency from the clock port, plus its setup time.
`python3 benches/capture.py` times every such path with OpenSTA on the committed routed netlist and slow SDF, the kit's slow Liberty (1.08 V, 125 C) and the flow's 5 % derate (late data, early clock). The worst paths:

| endpoint | data path | clock latency | setup | needed before the edge |
|---|---|---|---|---|
| up_n7 | 1.245 ns | 0.778 ns | 0.170 ns | 0.637 ns |
| up_p7 | 1.184 ns | 0.778 ns | 0.172 ns | 0.578 ns |
| code[1] | 1.054 ns | 0.730 ns | 0.179 ns | 0.503 ns |
| code[7] | 1.085 ns | 0.777 ns | 0.180 ns | 0.488 ns |

These paths are from the routed views of commit 592a0b4. The bar is 0.637 ns rounded up to 0.64 ns.
It was 0.42 ns before the on-demand mode. The decision port now has hold buffers, because its earliest change after a rising edge is bounded at 0.3 ns from the clock port (the earliest rise of comp_clk), ahead of the capturing registers' clock behind the core gate and a group gate.
The SDC's 0.2 ns of setup uncertainty is not added, because the benches' clock has no jitter.
A unit test reruns the script and fails if any margin bar in signoff/wica.toml falls below the worst path, so a slower routed controller can't pass on the old bar.
