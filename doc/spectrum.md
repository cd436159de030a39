# Spectrum of a pulse train

The spectrum of a long pulse train comes from the real-number model, since a transistor run of milliseconds is out of reach. `make spectrum` runs the spectrum bench (`benches/spectrum.toml`, outside CI) at every corner. At each corner the bench finds the chosen code with the pulse bench's trim search on the transistor core (extracted pg_output), takes the model's parameters from the delay-line and output-stage block runs at that code, and runs 400 events of the model at 100 k pulses/s (a 4 ms record) with the polarity drawn from a fixed seed (207 positive, 193 negative). arm and fire follow the event sequence of the sequencer.

The average spectrum is the mean energy density of the recorded pulses times the pulse rate, in each 1 MHz bin, into the 100 ohm differential load. A 1 MHz measuring filter rings for about a microsecond, far less than the 10 us period, so it sees each pulse alone and the polarity does not move this average. The limits are those of the FCC rules for indoor UWB systems (47 CFR 15.517): the average EIRP table of paragraph (c) in 1 MHz, the GPS bands of paragraph (d) in 1 kHz, and the peak of paragraph (e) in 50 MHz. The power delivered to the 100 ohm load is taken as the EIRP, that is, a lossless antenna of 0 dBi at every frequency. The tag's dipole is not modelled.

In the GPS bands the 1 kHz filter integrates over many pulses, so the polarity sequence matters. With random polarity the train has no spectral lines, and the power in 1 kHz is the 1 MHz average less 30 dB. The finite record leaves ripple in the sequence's own spectrum, which repeats every 100 kHz, and its largest 1 kHz bin holds 3.84 dB more than the mean. Both margins are given. A sequence with a fixed polarity would put the pulse power on lines 100 kHz apart, and a 1 kHz filter on one line would read about 20 dB more than with random polarity.

| Corner | Code | Peak of the average spectrum | At | -10 dB band | Margin, average mask | Margin, GPS bands (mean / this record) | Peak in 50 MHz | Margin, peak |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | -86.1 dBm/MHz | 3.84 GHz | 0.92 to 7.64 GHz | 15.3 dB | 35.3 / 31.5 dB | -41.7 dBm | 41.7 dB |
| ss_cold | 0 | -91.0 dBm/MHz | 3.86 GHz | 0.90 to 7.73 GHz | 20.2 dB | 40.2 / 36.4 dB | -46.6 dBm | 46.6 dB |
| ss_hot | 0 | -89.7 dBm/MHz | 3.81 GHz | 0.85 to 7.78 GHz | 18.6 dB | 38.6 / 34.7 dB | -45.7 dBm | 45.7 dB |
| ff_cold | 2 | -83.8 dBm/MHz | 4.11 GHz | 1.04 to 8.02 GHz | 13.9 dB | 33.9 / 30.0 dB | -39.8 dBm | 39.8 dB |
| ff_hot | 6 | -83.7 dBm/MHz | 3.96 GHz | 0.96 to 7.90 GHz | 13.3 dB | 33.3 / 29.4 dB | -39.8 dBm | 39.8 dB |

The least average margin falls at 1.609 GHz, the top of the -75.3 dBm/MHz segment, at every corner. At 100 k pulses/s the train sits about 42 dB below the -41.3 dBm/MHz limit at its peak, so the pulse rate, not the mask, bounds the emitted power.

The -10 dB band of the port voltage starts near 0.9 GHz at every corner, because a monocycle of two lobes has a spectrum that falls only as the square of frequency below its peak. The rules ask that the -10 dB band of the whole transmitter, antenna included, lie within 3.1 to 10.6 GHz. With the flat antenna assumed here it does not, so the antenna or a filter in the tag must take at least about 10 dB off below 3.1 GHz relative to the band centre. This was not simulated.

![Average spectrum of the train at each corner against the indoor UWB mask (make plots, from the make spectrum run)](plots_spectrum_mask.png)

To repeat the record, run `make spectrum`; the figures are printed by the bench at each corner and the spectra are written to `build/spectrum/spec/spectrum/CORNER/spectrum_psd.txt`. The figures above come from the run of commit 51d508b.
