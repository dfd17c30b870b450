# Write SNM lost at sf_cold with a minimum-length pull-up

The first bitcell had both pull-ups at the minimum 0.15/0.13 um. The snm bench at tt gave a worst write SNM of 264 mV over 50 samples, but sf_cold gave 85.6 mV (sigma 53 mV) and ss_cold 183 mV, against the 200 mV limit. At sf_cold the PMOS is fast and the NMOS slow, so the pull-up holds the high node against the access device and some samples come close to a failed write.

We lengthened both pull-ups to 0.25 um at the same width. The same bench then gave a worst write SNM of 314 mV at sf_cold and 338 mV at ss_cold. Read SNM fell by about 7 mV at fs_hot (worst sample 118 mV), because the weaker pull-up holds the high node less firmly during a read.

Runs: `signoff sim signoff/cutover_bank.toml snm --corner sf_cold` (50 samples, schematic).
