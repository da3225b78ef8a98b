Power-up run stopped at sf with gear
====================================

Symptom. In the CI run of commit 9d88320, the first after the replica's RBLB
got a net of its own (doc/failures/replica_vdda.rst), the powerup bench at sf
stopped 2.887 ns into the run with "Timestep too small ... timestep =
6.25e-22: trouble with node xmac.xctl.clk_n", so powerup_flop_clear and
powerup_read_data had no value at sf and the spec group ended in ERROR. The
other four corners ran through.

Cause. The same place as in doc/failures/powerup_trap_sf.rst: just after the
2 ns supply ramp, with the access flop pushed to power up set, the control
block switches while its supply still settles, and the solver, with its step
grown towards the 0.5 ns bound, cut it down to nothing on CLK_N. The new RBLB
node changed the path of the solver only slightly, which was enough.

Fix. The bench bounds its step at 0.1 ns, as the macro parts do. A copy of
the CI run's sf deck ran through with a 0.1 ns bound (170.8 CPU s) and with
20 ps (182.9 CPU s), both with ACCESS at 10.6 mV after the ramp and no wrong
read (runs build/lead/pu/s01 and s002). ``signoff sim signoff/passram.toml
powerup`` with the bound (run build/lead/pu_corners, extracted slice) gave
ACCESS at 0.154, 0.013, 0.041, 10.6 and 0.266 mV at tt, ss, ff, sf and fs
and no wrong read at any corner. Against the 0.5 ns runs of that CI run at
tt, ss, ff and fs, its access times moved by 0.02% at most, its splits by
0.1 mV and ACCESS by 2 uV.
