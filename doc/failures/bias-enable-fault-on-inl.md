# Pull-up slip on VBC not seen by INL

The planted slip of the bias wires the gate of the VBC pull-up to ENB in place of EN at VDDA's level, so in normal mode the pull-up is on. It was aimed at the row inl, on the reasoning that VBC would be held at VDDA and the cascodes cut off.

The pull-up is a high-threshold pfet of 1/0.5, sized to bring VBC to VDDA in sleep, when the mirror is off and nothing fights it. In normal mode the VBC sink draws 62.75 uA against it, so VBC only rises part of the way and the cascodes keep conducting. A patched copy gave INL of 0.023 LSB (typical), 0.0012 LSB (slow) and 0.103 LSB (fast) with the static bench (design run with `signoff sim`, extracted core, schematic bias), far under 0.9 LSB. At 0.5 mA full scale the sink is half as strong, VBC rises further, and the source loses its headroom: stack margin -12.9 mV (-40 C) and -96.9 mV (85 C) at slow.

Fix: the fault is aimed at stack_margin_half, a headroom bench of seconds, and is caught there in CI. The pull-up keeps its size, because a stronger one would only serve to make the slip visible at full current.
