# Design failures: the sequencer's flow

armos_seq goes through the stock OpenROAD flow on sky130hd with `make flow` (flow/run.sh), which the flow bench
of signoff/armos.toml also runs. The script then times 6_final.odb at the slow and the fast corner, one corner a
session, with parasitics extracted afresh by the kit's maximum and minimum OpenRCX rules and with the 5 % derate
of the committed SDC.

The table comes from `make flow` on the sequencer before its analog controls were registered. The current
sequencer gave a worst setup slack of 17.708 ns and a worst hold slack of 0.102 ns in `signoff sim
signoff/armos.toml flow` on commit 01369bb and in the CI run of commit 4756cc9.

| Figure | Slow (ss, −40 °C, 1.60 V, maximum RC) | Fast (ff, −40 °C, 1.95 V, minimum RC) |
|---|---|---|
| worst setup slack | 17.904 ns | 19.396 ns |
| worst hold slack | 0.612 ns | 0.112 ns |

Detailed routing ended with 0 violations and check_antennas found 0. The worst setup path is the 20 ns bound on
EN, which fans out to every register, and the worst hold path is the first stage of the EN synchroniser. The
whole run takes about 105 s of wall time and as much CPU time on one thread, most of it in pin access (about
22 s in each of global and detailed routing) and in the detailed router's iterations.

## A slack of zero that was seconds

The first timing script printed both slacks as 0.000 ns, which the rows would have passed. It read them with
`sta::worst_slack_cmd`, which returns seconds, so 18 ns became 1.8e-8 before it was rounded. The script now uses
`worst_slack -max` and `-min`, which return the SDC's units. With the flow's own nominal extraction they gave
17.943 ns and 0.113 ns, the same as the flow's final report (17.94 ns and 0.11 ns) to its two decimals.

## Reports that are empty when clean

The flow writes 5_route_drc.rpt and drt_antennas.log as empty files when nothing is wrong, and an empty file
cannot be told from a run that never wrote one. The script takes the routing count from the flow's metrics
(detailedroute__route__drc_errors in 5_2_route.json) and the antenna count from check_antennas on 6_final.odb,
and stops when either is missing or not a number.

## EN without an input delay

check_setup warned that EN had no input delay, because the asynchronous bound on EN was set with set_max_delay
alone. EN now has a zero input delay that only gives that bound its start point, and check_setup is clean.

## A stubborn tile in detailed routing

With 35 % core utilization, a version of the RTL with registered analog controls and a four-stage synchroniser
routed clean, but the detailed router carried one violation through its guide-tile passes into a stubborn-tile
pass and took 94 s, and the whole run took 157 s. At 25 % the same RTL routed in four iterations (45 s) and the
whole run took 105 s, so the core is kept at 25 %.

## A missing command

`sta::unconstrained_endpoint_count` does not exist in this OpenROAD, and the first timing script stopped on it
with exit status 1. The script runs `check_setup -verbose` instead, whose findings stay in the timing logs.
