# Output noise above the limit

The noise bench gives 242 to 248 uV rms at 105 C over the four corners,
against 200 uV. The sampled kT/C part is 102 uV, close to its budget of
108 uV. The amplify phase gives 219 uV at tt against its budget of 139 uV.

The integrated contributions at tt, 105 C put about 46 % of the
amplify-phase noise power in the OTA's own devices, 44 % in booster_p and
9 % in booster_n. The budget allowed the boosters 20 uV. Each booster's
input noise is impressed on its cascode's source node, and above the
booster's unity-gain frequency the fold node's capacitance turns that
voltage into output current. booster_p runs its input pair at a few uA,
so its input noise density is high.

This is open. The boosters need larger input pairs at a higher current
with a matching load capacitance, so that their unity-gain frequency and
the trim span stay where they are, and the OTA's sources need a lower
gm/Id within the headroom left at ss_hot.
