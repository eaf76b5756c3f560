CI time with the whole column extracted
=======================================

With every analog block extracted, the clean-clone `.ci/run` of commit 809d17c passed with every
configuration at SIGNOFF PASS, but took 34.7 minutes on 8 cores against a budget of 30. The blocks'
configurations ran on two cores and were done after 18 minutes. The column's spec check took
1926 s on six.

Cause
  signoff queues the runs in the order of the rows, the locked rows first. The phases bench, whose
  row is the project's own, ran seven wake-ups (148 us) in one transient, 16 to 20 minutes a corner.
  Its three runs started after 14 minutes and the one at ss_cold ended last, with most cores idle
  for the last quarter hour. The extracted column costs about 5.5 ms a Newton iteration (6,033
  equations, about 900 devices of which 156 are dummies), and neither KLU nor a larger time step
  limit gained more than a fifth (supply deck, 32 us: 2.2 minutes with Sparse, more with KLU, 1.8
  with a 50 ns limit).

Fix
  The phases bench runs one wake-up a run, chosen by the parameter episode (row phase_settled, at =
  {episode = [1, ..., 7]}), so its 21 runs of 22 us fill the cores at the end of the queue. Each run
  starts from the parked state, where the old bench had six of its wake-ups follow 16 us of the
  other weight sign and 4 us of sleep. In the CI run above the settling error followed the weight
  sign and not that history (tt: 0.246 % at +FS from the parked state against 0.226 and 0.223 %
  after a sleep; 0.362 to 0.365 % at -FS). Run alone at tt, episodes 2 and 3 give 0.374 and
  0.372 % against 0.362 and 0.357 % with history (`signoff sim signoff/biaxon.toml phases --corner tt --at episode=2,3` on the tree committed as
  c509d53). The
  wakeup bench keeps four wake-ups that follow a short sleep with another weight.
