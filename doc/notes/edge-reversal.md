# predriver: D and DB skew, and the reversal on the falling edge

## Failure
At ff_hot the laser current paused near 6.6 mA, half way down its falling edge, for about 0.1 ns.
With a smaller input it turned back up before it fell on, so the light crossed 50% three times on
one edge. The burst bench at ff_hot with vswing = 0.1 (188 mV at the pins) on commit 03223cd
printed edge_reversal_ma = 0.688 with all 10 settled edges ambiguous, and the width measurement
broke down (width_error_ns = -2.495). The 20 MHz row conditions (1.2 V common mode, vswing = 0.2,
376 mV at the pins at ff_hot) on the same commit gave a 0.08 mA reversal that sat exactly on the
50% level, and width_20mhz read -11.1 ns.

Note that vswing = 0.1 is a source of 400 mV peak-to-peak differential with no load, which puts
only about 200 mV on the pins. The specification's 400 mV minimum at the pins is vswing = 0.2.

## Cause
We saved the predriver and switch-pair nodes in copies of the run decks of
`signoff sim signoff/duiker_beam.toml burst --corner ff_hot` (and `ss_cold`) at commit 325a9fd,
whose circuits equal those of 03223cd. The skew between the D and DB chains is made at the
squaring inverters and only carried through the mux and the taper:

| Run (100 MHz, vcm 0.8 V), rising data edge | NB after NA (ps) | DB after D (ps) |
|---|---|---|
| ff_hot, vswing 0.2 | 143 | 163 |
| ff_hot, vswing 0.1 | 264 | 301 |
| ss_cold, vswing 0.2 | 39 | 36 |
| ss_cold, vswing 0.1 | -10 | -36 |

The two input stages' outputs cross at VDD less the Vsg of the PMOS load, 1.28 V at ff_hot. The
squaring inverters switch near 1.0 V there, so the output that rises reaches the threshold early
and the output that falls reaches it late, on its slow tail. The chain whose switch turns on
therefore always leads. At a falling data edge DB rose about 0.16 ns before D fell, both switches
were fully on, and the tail current split in half between OUT and OUTB, which is the pause. The
skew grows as the input shrinks, because the stage outputs slew more slowly. At ss_cold the
crossing (0.8 V) and the threshold nearly coincide, so the skew there is small.

The reversal itself comes from the late D edge. With a 0 V source in series with mod_stage's OUT
pin (ff_hot, vswing 0.1) the mod_stage current rose from 3.87 to 4.65 mA while D fell, because D
couples through the switch's gate-drain capacitance into its drain SO (0.547 to 0.521 V) and the
cascode above it then draws more from OUT. When D and DB switch together the same kick falls inside
the steep part of the edge and is not seen.

## Fix
A cross-coupled inverter pair on NA and NB, each inverter as strong as a squaring inverter. One
squaring inverter alone cannot flip it, so NA and NB change together once both inverters have
switched, and the leading chain waits for the other. On commit f7dac84:

| Run | Before (03223cd) | After (f7dac84) |
|---|---|---|
| ff_hot 100 MHz vswing 0.1, edge_reversal_ma | 0.688 | 0.011 |
| ff_hot 100 MHz vswing 0.1, ambiguous edges | 10 | 0 |
| ff_hot 100 MHz vswing 0.1, width_error_ns | -2.495 | 0.010 |
| ff_hot 20 MHz row conditions, width_error_ns | -11.127 | -0.044 |
| ss_cold 100 MHz vswing 0.1, width_error_ns | -0.111 | -0.087 |

The pair adds 0.06 to 0.12 ns to the data-to-light delay and to burst-on, because the leading
chain now waits. The D and DB crossing overlap at ss_cold fell from 34 to 12 ps in a
copied deck, and the width error at tt moved from -0.027 to -0.057 ns. Every burst row holds at
tt, ss_cold and ff_hot (`signoff sim signoff/duiker_beam.toml burst --corner tt,ss_cold,ff_hot`
on f7dac84). Making the squaring inverters' PMOS four times wider or the stages 1.5 times larger
was tried in copied decks and rejected. The first opened a 0.1 ns gap between D and DB at ss_cold
(width error -0.16 ns), and the second raised the overlap at ff_hot from 180 to 270 ps.

## Dip ahead of the rising edge
The laser current also dips below its low level just before each rising edge, for about 0.1 ns.
The burst bench records (vswing 0.2, 100 MHz) show 0.33 mA at ss_cold and 0.44 mA at ff_hot on
325a9fd, and 0.31 and 0.46 mA on f7dac84, so the pair leaves it as it was. Its cause is not the
skew, and we traced it in a copied deck of 325a9fd at ss_cold. While the OUT side is off, SO floats up to 0.76 V at ss_cold with the cascode at
the edge of conduction. When D turns the switch on, SO is pulled down by 0.25 V in 0.08 ns and the
cascode builds its channel, part of which is drawn from OUT. The series source at mod_stage's OUT
pin read -1.09 mA for that time, current flowing into the laser node. The dip precedes the 10%
point of the edge, so edge_reversal_ma leaves it out, and it does not touch the 50% level. It
belongs to mod_stage, whose circuit and layout are frozen, so we leave it. A small bleed current
in each cascode would hold SO near its on level and remove it.
