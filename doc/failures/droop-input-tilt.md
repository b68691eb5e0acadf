# Droop of 0.74 dB at tt from the input resonance

The first droop run at tt (`signoff sim signoff/tidmix.toml droop --corner tt`, schematic) gave 15.74 dB of conversion gain at 1 MHz IF and 15.00 dB at 80 MHz, a droop of 0.74 dB against the specification's 0.5 dB.

AC runs of the same form as `make split` (schematic, LO static) separated the two parts. The load alone takes 0.12 dB at 80 MHz, and the switch outputs add a little more. The rest came from the RF side. The current into out_p per volt at the pin fell by 0.50 dB from 2.40 to 2.48 GHz. At resonance the pin-referred transconductance of an inductively degenerated stage is 1/(w Ls), so it falls with frequency. With Lg at 7 nH its peak sat near 2.32 GHz, below the band.

We cut Lg to 6.3 nH, which puts the peak at 2.44 GHz. `make split` now gives 0.02 dB of RF tilt across the band at tt, and S11 at 2.4 GHz moves from -16.5 to -14.3 dB. C_ex and C_B are MIM capacitors and make up most of the input capacitance, so the peak follows the MIM corner. `make split CORNER=ss_cold` puts it at 2.32 GHz with 0.50 dB of tilt. With CORNER=ff_hot it is at 2.56 GHz with -0.34 dB.

The CI sign-off run after this change (`signoff run signoff/tidmix.toml`, schematic) gave 0.27 dB at tt, 0.87 dB at ss_cold and 0.19 dB at ff_hot. The ss_cold figure stands in signoff/pending.
