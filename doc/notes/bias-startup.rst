Bias start-up after power-up
============================

The first transient of stage 1 in place (frontend deck, tt, start from zero)
left the outputs of stages 1 and 2 at 0.12 V and 0.07 V common mode for the
first 300 ns. The static bias point was right, but vbp took 100 ns to come
down, vbn 300 ns to come up, and vbcm sat near 1.05 V meanwhile.

Cause
-----

Every OTA tail and comparator preamp hangs on vbp (about 1 pF in the front
end, 2.5 pF in the converter) and every fold sink on vbn (8 pF in the front
end with the 40u/2u sinks). The 10 uA diodes needed 100 to 300 ns to slew
them. The vbcm replica carries the difference of a sink (vbn) and a tail
finger (vbp), so while vbn lagged it carried nothing and vbcm floated up to
vdd less a threshold. The CMFB then refreshed its capacitors to that vbcm and
drove the outputs to ground, from where the loop took many cycles to recover.

Fix
---

The bench current now goes into its own small diode (vbr), which has nothing
else to drive. vbn is made at 20 uA from vbr, and vbp is a four-finger diode
fed with 40 uA by one OTA sink on vbn, so it keeps the density of the old
2u/1u diode. The sinks are 20u/1u (a quarter of the old gate area, because
the NMOS Early voltage hardly grows with length) and vbpc runs at 20 uA. vbp,
vbn and vbcm now settle within 30 ns of the start.

The vbp mirror runs its NMOS at vbp (0.35 to 0.65 V) against 0.27 to 0.40 V
in the vbn diode, and the poor NMOS output resistance makes vbp 16 mV lower at
tt and 38 mV lower at fast_hot than a 10 uA diode would. The tails carry that
much more current. The output common mode is unaffected because the vbcm
replica takes its tail finger from the same vbp.
