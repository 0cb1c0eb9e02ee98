# Timed path at tt

The timed path checks that the tables we write compose into a path delay that ngspice agrees with. The clock port, driven with a 40 ps edge, clocks ICGx2 (ENA tied high, SE tied low). GCLK clocks two DFFHQNx1, launch and capture. Launch QN drives a DHLx2 held transparent (CLK tied high), and its Q drives capture D, which is the endpoint. OpenSTA times the path with a written library, and the same four kit netlists run as one chain in ngspice. The endpoint arrival must agree within 10%.

| Stage | Input | Output | Load in the chain |
| --- | --- | --- | --- |
| ICGx2 CLK to GCLK | clk (ideal 40 ps driver waveform) | gclk | CLK of launch and capture |
| DFFHQNx1 CLK to QN | gclk, rising | launch_qn | DHLx2 D |
| DHLx2 D to Q | launch_qn | latch_q | capture D |

`unsure check-path` prints every stage's delay and input slew, from OpenSTA and from the chain, below the endpoint rows. The chain's figures are measured on the saved inner nodes with the library's delay and slew thresholds and slew derate. OpenSTA's figures are the arrivals of the path points and the slews of their pins, printed by the script one line a pin. A missing or unreadable stage line fails the check. Only the endpoint is judged.

## Stage figures

The table compares STA with the written tt library of commit 879b064 against the chain.

| Stage | Endpoint | STA ps | Chain ps | Error | STA slew in | Chain slew in |
| --- | --- | --- | --- | --- | --- | --- |
| ICGx2 CLK to GCLK | rise | 23.171 | 22.130 | +4.70% | 40.000 | 40.000 |
| DFFHQNx1 CLK to QN | rise | 49.451 | 48.136 | +2.73% | 9.009 | 8.537 |
| DHLx2 D to Q | rise | 26.893 | 24.697 | +8.89% | 16.664 | 16.536 |
| ICGx2 CLK to GCLK | fall | 23.171 | 22.142 | +4.65% | 40.000 | 40.000 |
| DFFHQNx1 CLK to QN | fall | 48.631 | 47.193 | +3.05% | 9.009 | 8.430 |
| DHLx2 D to Q | fall | 31.626 | 29.736 | +6.36% | 18.008 | 17.649 |
| endpoint | rise | 99.514 | 94.963 | +4.79% | | |
| endpoint | fall | 103.428 | 99.072 | +4.40% | | |

Every stage is pessimistic, so the gap is not one stage's error. The kit's shipped library gives -1.27% and -1.80% on the same chain, with ICGx2 and DFFHQNx1 2 to 4% below the chain and DHLx2 2% above it. Its tables are about 5% faster than ours at the grid points (read from the two libraries, DFFHQNx1 CLK to QN rise at 5 ps and 0.72 fF is 46.886 ps shipped and 49.284 ps written), so the pessimism of the composition that is described below is hidden there, not absent.

## Single-cell runs

We ran our own plans (`GateClockToOutput` with ENA=1 SE=0, `ClockToOutput`, `DataToOutput`) at the points that STA looks up, and at the chain's input slews. The load is the written capacitance as an ideal capacitor. At the grid points around each lookup these runs reproduce the written tables to 0.002 ps.

| Stage | Endpoint | STA lookup | Single cell at STA slew and load | Single cell at chain slew | Chain |
| --- | --- | --- | --- | --- | --- |
| ICGx2 CLK to GCLK | rise | 23.171 | 23.014 | 23.014 | 22.130 |
| DFFHQNx1 CLK to QN | rise | 49.451 | 49.250 | 49.080 | 48.136 |
| DHLx2 D to Q | rise | 26.893 | 26.288 | 26.256 | 24.697 |
| ICGx2 CLK to GCLK | fall | 23.171 | 23.014 | 23.014 | 22.142 |
| DFFHQNx1 CLK to QN | fall | 48.631 | 48.391 | 48.180 | 47.193 |
| DHLx2 D to Q | fall | 31.626 | 30.901 | 30.805 | 29.736 |
| sum | rise | 99.514 | 98.552 | 98.350 | 94.963 |
| sum | fall | 103.428 | 102.306 | 101.999 | 99.071 |

A fifth of the gap at the rise and a quarter at the fall lies between the table and a run at the same point. The rest is between a single cell driving an ideal capacitor and the same cell in the chain.

## Taking the gap apart

To separate the causes we ran variants of the chain deck that change one thing at one stage:

- The stage's input is driven by an ideal source, which either replays the chain's recorded edge or carries the driver waveform at the same 10-90% slew and 50% crossing.
- The stage's load is either the real receiving pins or an ideal capacitor. With the capacitor, the receivers are fed by a unity voltage-controlled copy of the node.

Replaying the recorded edge into the real load gives the chain's stage delay back within 0.022 ps. The chain run at a quarter of its time step moves the arrival by 0.05 ps. Going from STA to the chain one step at a time gives:

| Cause | Rise ps | Fall ps | Kind |
| --- | --- | --- | --- |
| lumped linear pin capacitance against the real receiver pins | 2.240 | 2.115 | limit of the table model |
| linear extrapolation below the first load index | 0.963 | 1.122 | grid (change proposed) |
| driver waveform against the real input edge | 0.428 | 0.566 | limit of the table model |
| DHLx2 D to Q measured from the operating point, chain 440 to 470 ps after the previous edge | 0.474 | -0.153 | characterisation (change proposed) |
| capture D written in its largest state | 0.273 | 0.387 | conservative choice of the method |
| input slews handed on from the stages above | 0.202 | 0.307 | follows from the first two rows |
| ICGx2 slowest side state against ENA=1 SE=0 | 0.000 | 0.000 | none |
| deck differences and replay | -0.028 | 0.013 | |
| total | 4.552 | 4.357 | gap 4.551 and 4.356 |

Each step changes one thing, in this order: table lookup to a run at the same point, input slew, history, input edge, capacitance value, and last the real receiver pins. Taking the edge and the load in the other order moves each figure by at most 0.006 ps.

### Pin capacitance

The chain draws the charge that we write, except at the endpoint. We put zero-volt sources in front of each receiving pin and integrated the current over its edge.

| Pin | Written rise / fall fF | Chain charge over swing rise / fall fF | Charge drawn before the driving node's 50% crossing |
| --- | --- | --- | --- |
| DFFHQNx1 CLK (each of two) | 0.4698 / 0.4698 | 0.4698 / 0.4698 | 29% (rise launch), 35% (fall launch) |
| DHLx2 D | 0.5384 / 0.5367 | 0.5369 / 0.5358 | 38% / 37% |
| DFFHQNx1 D (capture) | 0.5618 / 0.5468 | 0.4976 / 0.4601 | 38% / 44% |

Our runs at commit ca89c54 give DHLx2 D 0.5375 and 0.5359 fF, 0.2% below the library written at 879b064. The written capture D is the CLK=0 state (our runs give 0.5618 and 0.5468 fF there, and 0.5157 and 0.4401 fF with CLK=1), while the chain switches it with CLK high. Loading the latch with the chain's charge instead of the written value takes 0.273 ps (rise) and 0.387 ps (fall) off the DHLx2 stage. The method writes the largest state on purpose, because a data pin can switch in either clock state, so this stays.

The larger part is the model of the pin. Every receiver draws most of its charge after the driving node has crossed 50%, as internal nodes switch, so an ideal capacitor of the same charge slows the driver more than the real pin does. With the capacitance values right, the real pins are faster than the ideal capacitor by 0.872 ps at ICGx2, 1.020 ps at DFFHQNx1 and 0.348 ps at DHLx2 (rise). The ideal capacitor that gives the chain's delay is 0.650 fF for the two CLK pins (69% of their charge), 0.422 fF for DHLx2 D (78%) and 0.419 fF for capture D (84%). NLDM has one linear capacitance a pin and cannot express this. The receiver model of CCS, with a capacitance for each half of the edge, is the standard remedy and is outside this release.

### ICGx2 side state

The GCLK rise is the same in all four side states. At 40 ps and 0.9395 fF every state gives 23.014 ps, and at 2.88 fF they lie within 0.002 ps. The slowest state only changes the GCLK fall (the state dropped to all low is 0.31 ps slower at 0.9395 fF), which this path does not use. The side state written for the table without `when` is therefore not a cause here.

### Driver waveform against the real edge

NLDM sees an input edge only through its 10-90% slew. The driver waveform reaches 50% after 37% of its 10-90% time. The real edges reach it later and finish faster: 42% for GCLK, 46% for launch QN rising and 50% falling. At equal slew and ideal load the real GCLK edge makes DFFHQNx1 slower by 0.058 ps (rise) and 0.100 ps (fall), and the real launch QN edge makes DHLx2 faster by 0.486 ps and 0.666 ps. This is a limit of the table model and stays.

### Extrapolation below the first load index

Every load on the path lies below the first load index of its table (1.44 fF for ICGx2 and DHLx2, 0.72 fF for DFFHQNx1), where delay is concave in load, so the straight extension of the first interval lies above the curve. At the points STA looks up, the written tables exceed a direct run by 0.157 ps (ICGx2), 0.201 and 0.240 ps (DFFHQNx1) and 0.605 and 0.725 ps (DHLx2). The table's values at its own points are right.

### DHLx2 D to Q history

The DHLx2 D to Q delay depends on the time since the previous D edge. In our own deck at 16.535 ps and 0.5618 fF:

| Time since the opposite edge | Rise ps | Fall ps |
| --- | --- | --- |
| 70 ps | 25.351 | 30.577 |
| 150 ps | 25.657 | 30.666 |
| 300 ps | 25.738 | 30.707 |
| 600 ps | 25.808 | 30.743 |
| 1200 ps | 25.874 | 30.777 |
| 2400 ps | 25.937 | 30.809 |
| first edge after the operating point | 26.256 | 30.932 |

Lowering gmin from 1e-12 to 1e-15 S leaves every figure unchanged, so the drift comes from the device models and not from ngspice's gmin. `DataToOutput` measures the rise as the first edge after the operating point and the fall 70 ps after the rise (30.572 ps at this point), so one table holds a settled rise and the fastest fall we measured. The chain's edges come 440 to 470 ps after the previous one, which puts its rise 0.474 ps below the written rise and its fall 0.153 ps above the written fall. No NLDM table can carry this history. The mismatch between the two written edges is our characterisation's, and a change is proposed below.

## Characterisation changes

- DHLx2 D to Q is now measured one edge a run, each the first edge after an operating point at the opposite level, so both written edges are settled, which is the slowest state we measured for each. At 16.535 ps and 0.5618 fF the written fall rises by 0.360 ps (1.2%, 30.572 to 30.932 ps) and the rise is unchanged. On this path that makes STA about 0.36 ps more pessimistic at the fall endpoint. Whether the flop and clock-gate plans show the same drift was not examined beyond this path, where our `ClockToOutput` run at the chain's slew agrees with the chain variant within 0.003 ps.
- The load axis is left as shipped, because the written grid is the shipped grid. An index below the first load, at or under the smallest input capacitance of the library, would remove the extrapolation error. With a 0.36 fF column measured by our plans, the lookups at this path's points miss a direct run by -0.124 ps (ICGx2), -0.066 and -0.075 ps (DFFHQNx1) and -0.147 and -0.154 ps (DHLx2), against +0.157 to +0.725 ps now. It would cost one more column of runs for each arc and change the written template away from the shipped one.

Neither closes the gap. The lumped pin capacitance and the input waveform, 2.7 ps at each endpoint, are limits of NLDM and stay. With the history change the fall gap grows to about 4.7 ps, which is 4.8% of the chain's arrival and within the 10% bound.

## Runs

Every figure comes from runs at commit ca89c54 with the stage figures of this note's check added to the working tree, with ngspice 45 and OpenSTA 3.1.0, on two cores with two ngspice workers. The written library is the tt library of `unsure characterize --profile ci --corners tt` at commit 879b064. The stage figures are the output of `unsure check-path --corner tt --library` with that library, and with the kit's shipped tt library for the comparison. The single-cell runs, the chain variants, the charges, the pin capacitance by state, the edge shapes, the DHLx2 history and gmin runs and the 0.36 fF load column came from investigation scripts that drive our own plans and the chain deck through `unsure.spice.pool.run_jobs`. Those scripts were not committed.
