# Squarer reference settled too slowly for the trim fit

The first trim run (`signoff sim signoff/tidmix.toml iip2_trim --corner tt`, schematic) read each bit's weight from tidmix_corr alone after 100 ns of settling, as the IIP2 benches do. A 350 ns run of that array deck at code +1, made once by hand from the run's files at a 10 ps step cap (schematic, no make target reruns it), showed that the IM2 current was still moving at 100 ns. It read 35.7 nA at 152 degrees in the window from 100 ns, against 31.1 nA at 174 degrees from 300 ns, with a time constant near 65 ns. The tones shift the squarer gates' mean level, and that charge returns through vb_sq, which was a single 1.2 uA reference unit behind the 0.8 pF decoupling capacitor. A trim code fitted to an unsettled weight would leave a residual of about 40 % of the untrimmed IM2 once the chain settled.

We now feed vb_sq with ten reference units at 12 uA in all, at the same current density, so vb_sq is unchanged. With this change the same hand-made deck reads 30.79 nA at 178.5 degrees from 100 ns and 30.76 nA at 178.6 degrees from 300 ns.

The next trim run after the fix (`signoff run signoff/tidmix.toml`, schematic) chose code -4 at seed 14 and gave +55.5 dBm. The trimmed chain differed from the fitted prediction by 6.6 % of the untrimmed IM2.
