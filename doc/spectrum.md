# Spectrum of a pulse train

The spectrum of a long pulse train comes from the real-number model, since a transistor run of milliseconds is out of reach. `make spectrum` runs the spectrum bench (`benches/spectrum.toml`, outside CI) at every corner. At each corner the bench finds the chosen code by predicting it from a run of the delay line at every code and firing the codes either side on the transistor core (extracted pg_output and pg_bias, schematic pg_delay and pg_edge), takes the model's parameters from the delay-line and output-stage block runs at that code, and runs 400 events of the model at 100 k pulses/s (a 4 ms record) with the polarity drawn from a fixed seed (207 positive, 193 negative). arm and fire follow the event sequence of the sequencer.

The average spectrum is the mean energy density of the recorded pulses times the pulse rate, in each 1 MHz bin, into the 100 ohm differential load. A 1 MHz measuring filter rings for about a microsecond, far less than the 10 us period, so it sees each pulse alone and the polarity does not move this average. The limits are those of the FCC rules for indoor UWB systems (47 CFR 15.517): the average EIRP table of paragraph (c) in 1 MHz, the GPS bands of paragraph (d) in 1 kHz, and the peak of paragraph (e) in 50 MHz. The power delivered to the 100 ohm load is taken as the EIRP, that is, a lossless antenna of 0 dBi at every frequency. The tag's dipole is not modelled.

In the GPS bands the 1 kHz filter integrates over many pulses, so the polarity sequence matters. With random polarity the train has no spectral lines, and the power in 1 kHz is the 1 MHz average less 30 dB. The finite record leaves ripple in the sequence's own spectrum, which repeats every 100 kHz, and its largest 1 kHz bin holds 3.84 dB more than the mean. Both margins are given. A sequence with a fixed polarity would put the pulse power on lines 100 kHz apart, and a 1 kHz filter on one line would read about 20 dB more than with random polarity.

| Corner | Code | Peak of the average spectrum | At | -10 dB band | Margin, average mask | Margin, GPS bands (mean / this record) | Peak in 50 MHz | Margin, peak |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | -86.0 dBm/MHz | 3.81 GHz | 0.91 to 7.59 GHz | 15.2 dB | 35.2 / 31.3 dB | -42.0 dBm | 42.0 dB |
| ss_cold | 0 | -90.5 dBm/MHz | 3.68 GHz | 0.86 to 7.37 GHz | 19.3 dB | 39.3 / 35.5 dB | -46.5 dBm | 46.5 dB |
| ss_hot | 0 | -89.6 dBm/MHz | 3.79 GHz | 0.85 to 7.74 GHz | 18.5 dB | 38.5 / 34.6 dB | -45.6 dBm | 45.6 dB |
| ff_cold | 1 | -83.6 dBm/MHz | 4.02 GHz | 1.02 to 7.84 GHz | 13.5 dB | 33.5 / 29.6 dB | -39.2 dBm | 39.2 dB |
| ff_hot | 4 | -83.3 dBm/MHz | 3.77 GHz | 0.92 to 7.50 GHz | 12.4 dB | 32.4 / 28.6 dB | -39.3 dBm | 39.3 dB |

The bench also takes the transistor pulses of the pulse search at the chosen code, each polarity fired from the asleep state, and gives the margin on the average mask of a train of each polarity alone and of both in equal shares. Their spectra come from one pulse each, so they carry no sequence ripple.

| Corner | Margin, model train | Margin, transistor pulses: positive / negative / both |
|---|---|---|
| tt | 15.2 dB | 15.1 / 15.1 / 15.1 dB |
| ss_cold | 19.3 dB | 19.6 / 19.5 / 19.6 dB |
| ss_hot | 18.5 dB | 18.4 / 18.4 / 18.4 dB |
| ff_cold | 13.5 dB | 13.0 / 13.0 / 13.0 dB |
| ff_hot | 12.4 dB | 11.9 / 11.9 / 11.9 dB |

The model and the transistor pulses agree within 0.6 dB. The first release gave 13.3 dB from the model at ff_hot against 11.7 dB from the positive transistor pulse, because its pulse bench fired the negative pulse in a state that the product never reaches and its chosen code at ff_hot was 6.

The least average margin falls at 1.609 GHz, the top of the -75.3 dBm/MHz segment, at every corner. At 100 k pulses/s the train sits about 42 dB below the -41.3 dBm/MHz limit at its peak, so the pulse rate, not the mask, bounds the emitted power.

The -10 dB band of the port voltage starts near 0.9 GHz at every corner, because a monocycle of two lobes has a spectrum that falls only as the square of frequency below its peak. The rules ask that the -10 dB band of the whole transmitter, antenna included, lie within 3.1 to 10.6 GHz. With the flat antenna assumed here it does not, so the antenna or a filter in the tag must take at least about 10 dB off below 3.1 GHz relative to the band centre. This was not simulated.

![Average spectrum of the train at each corner against the indoor UWB mask (make plots, from the make spectrum run)](plots_spectrum_mask.png)

To repeat the record, run `make spectrum`; the figures are printed by the bench at each corner and the spectra are written to `build/spectrum/spec/spectrum/CORNER/spectrum_psd.txt`. The figures above come from the run of commit 8f0d660.
