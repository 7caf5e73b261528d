Operating point of the stability bench with a fourth channel
============================================================

The vcm_y follower's margin was first measured in a fourth channel of the
stability bench, an integrate-phase copy whose core took vcm_x from its bias
through 1 TH with 1 F to ground, so that the current injected at the
follower's input (tap) could not reach vcm_y through vcm_x, the OTA, out and
C3. At tt and ss_cold it gave 94.6 and 95.1 deg. At ff_hot
(`signoff sim signoff/adc.toml stability --corner ff_hot`) gmin stepping,
source stepping and the transient operating point all failed, every node
read NaN, and the AC sweep stopped with "timestep too small" at 1 GHz after
12.7 minutes of CPU. The bench already needs 1 Tohm at every node to find its
operating point with three channels.

Fix
---

The follower is measured in the integrate and sample channels that the bench
already has. Its own AC run sets a capacitor on the integrate channel's vcm_x
(`cquiet_x`) from 1 aF to 1 F, which grounds vcm_x at AC in that run only and
leaves the operating point and the other runs as they were. In the sample
phase S3c is open, so no such path reaches vcm_y. The margins at tt and
ss_cold equal those of the separate channel to the printed digit, and the
bench runs in about 50 s at each corner.
