# rfmeas fixtures

The text files in this folder were written by ngspice-45 running `ngspice -b wrdata_fixtures.cir` here, and they are not edited. They are real wrdata output, so the reader in `tools/rfmeas.py` is tested on the layout that the simulator writes. The tests run the deck again in a scratch folder and compare the result with these files.

| File | Contents | Known answer |
|---|---|---|
| atten_sp.txt | S-parameters of a matched 6 dB pi attenuator, 0.1 to 20 GHz | S21 = 0.5, K = 2.125, abs(Delta) = 0.25 |
| atten_sp244.txt | the same at 2.44 GHz | |
| noise_3db.txt | sv_in, out_total and out_tune of a 50 ohm amplifier noise at 290 K | NF = 3.01 dB, tuning share 50 % |
| ring.txt | a 100 MHz parallel RLC tank kicked at 2 ns (v_rfout) | ring ratio 0.0445 |
| tone.txt | 0.3 V DC with 0.2 V at 2.44 GHz and 0.1 V at 4.88 GHz after a 50 ohm, 1 pF low-pass (v_tone) | 0.1587 V at 2.44 GHz |

A complex vector is written as two columns that both carry its name, real part first.
