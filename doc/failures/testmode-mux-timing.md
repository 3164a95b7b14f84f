# Zero reading taken with the wrong mux enable

The first test-mode run read 685 uA for the P-side zero reading, where it should read nothing. The bench switched the mux enables half a period ahead of the clock edge, together with the cell data, while the cells themselves only switch at the edge. At the sample point of the last P slot the N enable of the next slot was already on, with all 19 cells steered to OUTN.

Fix: the bench moves the mux enables at the clock edge, with the cells. In the circuit the enables came straight from the input register and changed one edge ahead of the cells, until the logic registered them once more (review finding 8). Since then the whole-circuit function bench reads the last slot of each three-slot read, and the logic bench checks the enables against the model's after every edge and before the next.
