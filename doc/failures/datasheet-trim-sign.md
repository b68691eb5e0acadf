# Datasheet trim codes of the wrong sign

`make datasheet` on the CI run of 843fe54 printed "code +11 by the sample's b2 (the trim bench chose -11)" at the IIP2 seed, and its plot of the model's IIP2 against the trim code peaked at +11 while the transistor point trimmed at -11.

Cause: tidmix/datasheet.py turned the array's bit weights, which the trim bench prints as sizes and angles, into model weights by size alone, with the positive codes adding positive b2. A positive code draws the array's IM2 current from the output that lowers the differential mean, so it adds negative b2: at seed 9 the one-tone shift is -39.6 uV and the chain is trimmed by code -11. The trim bench itself was right, since it projects every phasor onto the array's own axis.

Fix: the datasheet's weights take the opposite sign, and the datasheet refuses a run in which its code at the IIP2 seed and the trim bench's code differ in sign. The 30-sample trimmed figure (+67.4 dBm) was the same either way, since each sample's code flipped with the weights; only the codes and the plot were wrong.
