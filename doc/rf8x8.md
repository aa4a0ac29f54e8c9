# Register file (8 words x 8 bits)

The register file holds the stage's eight calibrated bit weights. It is not built yet. This note fixes its interface so that the netlist and the pattern bench are built against it.

The array is eight words of eight 10T cells, with one write port and one read port. Each cell has a cross-coupled storage pair, two write access devices on `WBL` and `WBLB`, and two read stacks that discharge the differential read bitlines `RBL` and `RBLB` when `RWL` is high. A sense amplifier on each column is fired by a sense enable made from the clock.

## Ports

| Port | Direction | Description |
|---|---|---|
| `CLK` | input | 250 MHz clock |
| `WE` | input | write enable, sampled at the rising edge of `CLK` |
| `WA[2:0]` | input | write address |
| `WD[7:0]` | input | write data |
| `RA[2:0]` | input | read address |
| `RD[7:0]` | output | read data, valid before the next rising edge |
| `VDD`, `VSS` | supply | 1.2 V nominal |

## Rules

- Every write wordline is gated by `WE`. With `WE` low no word is written, whatever `WA` and `WD` carry, because the stage loads its eight weights once and then only reads them.
- A read of the word that is written in the same cycle returns the old word.

The pattern bench must therefore write eight words, then read all eight with `WE` low while `WA` and `WD` change every cycle, and read one word while it is written.
