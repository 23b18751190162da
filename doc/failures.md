# Design failures

Each entry gives what failed, its cause and its fix. Entries are in the order they were met.

## Loop bring-up on behavioural blocks

- The behavioural pump moved no charge. Its code sum lacked parentheses, so `v(code0)>0.9 + 2*...` compared against the whole sum. Each comparison is now bracketed.
- With a free-running behavioural divider the PFD saw a feedback edge just after it was enabled and pumped down for 16 ns, so the first cycles ran the wrong way and slipped. The stand-in divider now holds its count while reset is high, as the transistor divider does.
- The loop bench stopped on "time runs backwards". ngspice writes a time point twice at each breakpoint, and the edge finder refused equal times. Repeated points are now taken once, and time that really runs backwards still fails.
- The behavioural loop settles from a 2.4 ns start with a slow tail of about 1.5 us, the R1 x C1 zero at 100 kHz. The bench therefore runs 5 us after release to reach the 100 ps row.
