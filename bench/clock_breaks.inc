* clock_breaks.inc: time-step breakpoints after each clock edge
* Breakpoints every 50 ps from 0.6 to 3.4 ns after each edge (every 250 ns from 0.25 us), so that
* no step crosses one. A 1 ns step across an edge that failed to converge was retried from its
* last iterate and left a flip-flop's master latch flipped with its clock still high.
VBREAK break 0 pwl(0n 0 0.6n 0 0.65n 0 0.7n 0 0.75n 0 0.8n 0 0.85n 0 0.9n 0 0.95n 0 1n 0
+ 1.05n 0 1.1n 0 1.15n 0 1.2n 0 1.25n 0 1.3n 0 1.35n 0 1.4n 0 1.45n 0 1.5n 0 1.55n 0 1.6n 0
+ 1.65n 0 1.7n 0 1.75n 0 1.8n 0 1.85n 0 1.9n 0 1.95n 0 2n 0 2.05n 0 2.1n 0 2.15n 0 2.2n 0
+ 2.25n 0 2.3n 0 2.35n 0 2.4n 0 2.45n 0 2.5n 0 2.55n 0 2.6n 0 2.65n 0 2.7n 0 2.75n 0 2.8n 0
+ 2.85n 0 2.9n 0 2.95n 0 3n 0 3.05n 0 3.1n 0 3.15n 0 3.2n 0 3.25n 0 3.3n 0 3.35n 0 3.4n 0
+ 250.6n 0 250.65n 0 250.7n 0 250.75n 0 250.8n 0 250.85n 0 250.9n 0 250.95n 0 251n 0 251.05n 0
+ 251.1n 0 251.15n 0 251.2n 0 251.25n 0 251.3n 0 251.35n 0 251.4n 0 251.45n 0 251.5n 0
+ 251.55n 0 251.6n 0 251.65n 0 251.7n 0 251.75n 0 251.8n 0 251.85n 0 251.9n 0 251.95n 0 252n 0
+ 252.05n 0 252.1n 0 252.15n 0 252.2n 0 252.25n 0 252.3n 0 252.35n 0 252.4n 0 252.45n 0
+ 252.5n 0 252.55n 0 252.6n 0 252.65n 0 252.7n 0 252.75n 0 252.8n 0 252.85n 0 252.9n 0
+ 252.95n 0 253n 0 253.05n 0 253.1n 0 253.15n 0 253.2n 0 253.25n 0 253.3n 0 253.35n 0 253.4n 0
+ 500n 0) r=0 td=0.25u
