# Standby leakage above the stretch limit

Idle in low mode at ff_hot (0.945 V, 85 C) the macro drew 622.4 nA against the stretch limit of 500 nA. We split it with a copy of the leakage deck in which every instance and every device inside the macro takes VDD through its own zero-volt source, run once outside CI on the schematic leaves (620 nA there):

| Block | nA | Largest parts |
|---|---|---|
| decoder | 164 | 16 wordline driver PMOS, 6.55 nA each, 105 in all; predecoder and WLE buffer inverters, 33 |
| four slices | 293 | bitlines into the cells through the precharge, about 100; first-leg EN driver MPEN, 59; second-leg EN driver MPE2, 41; output buffer PMOS, 32 |
| 120 array cells | 104 | |
| nine input latches | 60 | output buffer PMOS, 50 |

A PMOS gated by PRE leaks nothing in low mode, because PRE comes from the always-on rail, which sits above the low-mode core. Every other PMOS that holds a full rail off while idle leaks about 2.7 nA per um. Longer channels help only the PMOS; the sg13_lv NMOS leaks more at 0.5 um than at 0.13 um.

## Attempts

1. **Write block and output buffer** (adopted). MPE2 went from 4 to 2 um, since it drives the second write leg, which only low mode uses and where the write ratio stays near 0.6. The output buffer PMOS went to 0.18 um long, as read access has more than half its limit in hand. The write block's speed-pin PMOS went to 0.5 um long for the fast-mode idle current. On the earlier precharge this took the figure from 693 to 648 nA (a copy of the extracted slice with the devices changed in its netlist). Nothing critical slows: the decoder is unchanged, and the low-mode write ratio at ff_hot moved from 0.603 to 0.618.
2. **Precharge** (adopted). The precharge now also turns off on WLE, which needs a core-level wleb per column and a PMOS on each gate node that holds a full rail off in idle. We kept those devices as small as the skew rows allow, made every static PMOS long (the speed-pin inverters and the holding devices) and narrowed the legs. Drawn and extracted, the macro draws 662.5 nA (`signoff sim signoff/cutover_bank.toml leakage --corner ff_hot`). Of that, MPPW, MPS3 and the WLE inverters of the eight columns take 97 nA, and the earlier second-leg PMOS on slow took 17 nA.
3. **Header on the wordline drivers** (not adopted). The sixteen driver PMOS got a shared source node behind one PMOS header, turned on from its own WLE inverter, so that in idle the drivers sit in a stack with the header. The idle current fell to 599 nA with an 8 um header and to 591 nA with 48 um. The decoder's select path slowed by 1.9% at ff_hot with 8 um and by 0.8% at ss_cold even with 48 um, because the header sits in series with the driver that raises the wordline. The decoder path is the reference of the ratio rows and must not slow, so the header was left out.

## Where it stands

The best figure is 662.5 nA, drawn and extracted. The header of attempt 3 took about 100 nA off, which would still leave some 560 nA. Reaching 500 nA would need the wordline drivers or the cells themselves to leak less: longer or stacked devices in the decoder's last stage, which slow the select path, or a cell with longer access devices, which costs read current. The row stays open in `signoff/pending`.
