# Cost of the critical-charge search

Both runs are `make all` on this machine (8 cores, one ngspice process a core, nothing else running), timed by `/usr/bin/time`, on 2026-12-22. Each searches the 440 sensitive (vector, node, polarity) of the six cells at the four corners. CPU time is user plus system time of sharq and its ngspice processes.

| Run | Search | Wall time | CPU time | CPU a search | Strike runs a search |
|---|---|---|---|---|---|
| Before (commit 64f4dca) | Doubling from 5.7 fC, every run to the end of its window | 282.9 s | 2225 s | 5.06 s | 18.9 |
| After (search code of commit 51f5f7b) | Doubling from C·VDD of the struck net, a run stops at the flip | 197.2 s | 1534 s | 3.49 s | 20.0 |

The search now costs 31% less CPU time, short of half. The start at C·VDD takes slightly more runs than the fixed 5.7 fC, because the estimate lies below the critical charge of every node that has one (the median critical charge is 14 times the start at 1.2 V and 3.7 times at 0.6 V, 1.8 to 90 times in all), so the bracket needs more doublings. The saving comes from stopping a run once the chain output passes VDD/2. Most of what remains is runs that do not flip, which must cover the whole window: at 0.6 V a run of the 10.98 ns window at the 5 ps step costs about 0.39 s, against 0.07 s for the 1 ns window at 1.2 V, and every ngspice process adds about 0.17 s of loading and operating point. These per-run figures come from single batches of sg13g2_nand2b_1 (Y, n-strike at A_N=0 B=0) run alone with 1, 4 and 8 charges. The commit, decks and commands of those batches are not recorded.

The two runs publish the same rows with the same status (36 masked, none late). Of the 404 critical charges, none moved by as much as the search's resolution (0.5% of the charge or 0.05 fC, whichever is larger). The largest move is 88% of it (sg13g2_xor2_1 net3, n-strike at A=0 B=1, 0.8 V: 14.1178 fC before, 14.1804 fC after), and every pair of brackets (qlo_fc, qcrit_fc] overlaps, so both hold the same threshold.

The whole six-cell search took 3 min 17 s on 8 cores, within the goal of 6 minutes.

No search is seeded from another, so the results do not depend on the job count or on the order in which searches finish. `make sample JOBS=1` (4 min 31 s) and `make sample JOBS=8` (40 s), run one after the other on the search code of commit 51f5f7b, each wrote four `set_CORNER.csv` files byte-equal to the committed ones, which come from the 8-job run above. The test `a_run_killed_part_way_resumes_to_the_published_file` kills a one-job run of sg13g2_nand2b_1 at 1.2 V after its third row, resumes it with two jobs, and gets the published rows byte for byte.
