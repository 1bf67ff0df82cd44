# Model bench cases

These inputs test the readers of the model bench (`benches/model.py` and `benches/modelfit.py`).

| File | Contents | Expected |
|---|---|---|
| ac_garbled.txt | the header of an AC record of the model bench with a short row that holds a word | refused |
| ac_no_gate.txt | an AC record of the model bench at code 0 (tt, cores extracted) with v(xdut.src) set equal to v(xdut.sense) | refused, no gate-source signal |
| sweep.txt | the printout of the model sweep (`model/listune_model_sweep.sv`) with the tt set | 16 codes read |

The two AC records were cut from a run of the model bench and then edited as the table says, so they are hand-edited.
