# Photodiode channel

The channel is the external 850 nm photodiode with its bond wire and the pad, modelled as a linear network on the bench side of the TIA input. The photocurrent splits into a fast drift path and a slow diffusion tail of three first-order sections whose time constants (25, 145 and 800 ps) are spread over a decade and a half, so the tail rolls off gradually from about 0.2 to 6 GHz and needs the multi-band CTLE. The sections add up at the junction node, which carries 100 fF of junction capacitance and reaches the pad through a 0.3 nH bond wire. The pad with its ESD is 150 fF. We model the ESD by its capacitance only, because the pad stays between the rails in normal use and clamp diodes would make the pad capacitance depend on the operating point. A higher reverse bias widens the depletion region, so more of the current is collected by drift. The two bias tables differ only in their shares, and the tail keeps its 20/35/45 % split. This follows the drift and diffusion picture of "A 2-Gb/s, 850 nm Optical Receiver with a Bandwidth-Enhanced Photo-Diode in 0.18 um CMOS Technology", sections 2.1.3 and 3.2. The intrinsic response is the current delivered into a short at the junction node, ahead of the junction capacitance, the bond wire and the pad. Channel values are fixed and do not follow rscale or cscale.

The parameters are kept in channel/photodiode.toml. `python -m rx.channel spice` writes the two subcircuits in channel/photodiode.spice from it, and a unit test fails when that file is out of date. rx/channel.py uses the same equations for the scikit-rf network, whose two ports are referenced to the termination (50 Ohm by default, a stand-in for the TIA's closed-loop input resistance). Port 1 is matched, so S21 is the current gain from photocurrent into the termination. Pulse responses are an IFFT of S21 for one 62.5 ps optical pulse with linear edges of 15 ps from 10 to 90 % (18.75 ps in all), and `python -m rx.channel plot` redraws doc/channel_loss.png.

## Subcircuits

`photodiode_low` and `photodiode_high` have the same ports.

| Port | Direction | Connection |
|---|---|---|
| light | in | photocurrent, carried by an ideal current source on the bench written from light to vss |
| out | out | pad, to the TIA input. The current leaves the port and flows into the TIA |
| vss | supply | ground |

The drift and tail sections use F and G sources. They belong to the bench-side channel and never appear inside the IP's cells. The source takes positive values: `iph light 0 150u` makes 150 uA flow out of `out` into the TIA. A lane bench drives 150 uA average and 100 uApp (100 uA for a 0, 200 uA for a 1) and holds the average through the operating point and the first nanosecond:

```
.include channel/photodiode.spice
iph light 0 PWL(0 150u 1n 150u 1.01875n 200u 1.0625n 200u 1.08125n 100u ...)
Xchannel light tia_in vss photodiode_low
Xtia tia_in tia_out en vdd vss tia
```

## Parameters

| Name | Low bias | High bias | Meaning |
|---|---|---|---|
| drift_share | 0.1634 | 0.4474 | photocurrent collected by drift |
| drift_tau | 6.4 ps | 6.4 ps | drift transit pole (25 GHz) |
| tail1_share, tail1_tau | 0.1673, 25 ps | 0.1105, 25 ps | fastest diffusion section |
| tail2_share, tail2_tau | 0.2928, 145 ps | 0.1934, 145 ps | middle diffusion section |
| tail3_share, tail3_tau | 0.3765, 800 ps | 0.2487, 800 ps | slowest diffusion section |
| cj | 100 fF | 100 fF | junction capacitance |
| lbond | 0.3 nH | 0.3 nH | bond wire |
| cpad | 150 fF | 150 fF | pad with ESD |

The shares must add up to 1 within 0.001, and the reader rejects a missing, unknown or non-numeric entry.

## Results

| Figure | Low bias | High bias | Test |
|---|---|---|---|
| Intrinsic loss at 8 GHz | 11.0 dB | 6.0 dB | test_loss_at_8ghz, limit 0.3 dB |
| Loss into 50 Ohm at the pad, 8 GHz | 11.8 dB | 6.8 dB | rx.channel.load_current_gain |
| Pulse peak into 50 Ohm, 100 uA pulse | 40.7 uA | 60.3 uA | test_spice_matches_network |
| Pulse peak, ngspice against the network | 0.0003 % | 0.005 % | test_spice_matches_network, limit 0.5 % |
| RMS difference over 8 ns, of the peak | 0.0005 % | 0.0007 % | test_spice_matches_network, limit 0.2 % |

The tolerances of the SPICE comparison are tight on purpose. An edit to the SPICE file alone that doubles cj or lbond, or moves 0.02 of the low-bias current from tail to drift, breaks one of them.

![Loss of the photodiode channel](channel_loss.png)
