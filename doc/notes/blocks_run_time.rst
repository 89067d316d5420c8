Blocks bench past its limit in CI
=================================

The blocks bench at typical did not finish inside its 20-minute limit in two clean-clone CI
runs, so every row it prints had no value there, the band rows among them. In the first run
the bench ran two ngspice jobs beside about a dozen others on the 8 cores, and its ring part
alone (tuning table, edge runs at bands 0 and 7, sampler) took 825 s. In the second, with one
job a bench, it took 913 s. The rest of the bench (pump start-up, hold and resume, zero-charge
runs at three bands for the model, the jitter budget and the model's cold starts) needs about
as long again at typical.

The bench grew in this step: the ring table has four control levels for the model's fit
instead of two, each edge run has two set-up passes that find the early flag's set-up, the
zero-charge runs cover three bands, and the jitter budget runs at typical. Run alone, the
whole bench takes about 6 to 8 minutes.

The blocks and holdover benches now have the default 30-minute limit, and the blocks bench
runs two jobs at a time, while the others run one. The bench still runs over half of its
limit in CI, which the pending list carries. Sharing the ring table between the tuning rows
and the model's fit, and running the set-up passes at one band, would cut it.

The figures are from the two CI runs' bench logs (schematic netlists).

With the run cache and the shared run slots the blocks bench took 882 s at typical in the next
CI run and the holdover bench at slow 1367 s, most of it waiting for the ring runs that the
blocks bench was making. The cache is gone since, because benches must not share runs, and the
blocks bench no longer makes the set-up passes (design note "CI over its CPU budget").
