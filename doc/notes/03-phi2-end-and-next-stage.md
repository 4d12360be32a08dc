# Residue kicked before the next stage samples

The first residue bench loaded the stage with 2 pF a side behind a switch
clocked by a second ctrl on the inverted clock, as a user would clock the
next stage. Read on that capacitor after its switch opened, the residue was
off by up to 4.4 mV at tt, while the output itself was within 0.2 mV at the
end of phi2.

Two causes were found. phi2 ended one gate after CLK rose, while the next
stage's sampling phase ended one inverter and two gates after it, so the
feedback switch opened and kicked the output before the next stage had
sampled. The bench's load was also sampled on its top plate, so its own
switch added a charge that varies with the signal by about 0.5 mV, which
a real next stage with bottom-plate sampling does not.

phi2 now ends one delay tap (0.8 to 1.5 ns) after CLK rises, and phi1 starts
one tap after that. The bench's next stage samples on the bottom plate, and
the residue is read at the instant its top-plate switches open. The error
at tt is now 52 uV, the same as at the output.
