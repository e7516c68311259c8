# Arksense datasheet

Arksense is a 64-word by 4-bit synchronous single-port SRAM macro on IHP SG13G2 low-voltage devices. A read is self-timed by a replica bitline, which fires sense-enable and ends the wordline at a bitline split of about 100 mV. Four StrongARM sense amplifiers resolve the split, and each has a 6-bit sign-magnitude trim of its offset. The trim codes are found on chip by the `trim_ctrl` controller and can be programmed into fuses.

Every figure here comes from a transistor-level simulation of the schematic netlists, with estimated wire loads. No block is drawn or extracted yet, so no figure comes from an extracted layout, and no figure comes from the model. Each table names the run that made it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access. High time at least 4 ns, low time at least 3 ns |
| CE | in | Chip enable. With CE low the cycle does nothing |
| WE | in | Write enable |
| A[5:0] | in | Address. A[5:2] selects the row and A[1:0] the column within each group of four |
| D[3:0] | in | Write data |
| Q[3:0] | out | Read data. Holds the last read through write and idle cycles |
| TRIM_EN | in | Trim mode. Every cycle is a strobe, whatever CE and WE are |
| TRIM[23:0] | in | Trim codes. Slice i takes TRIM[6i+5] as sign and TRIM[6i+4:6i] as magnitude. Change them only while CLK is low |
| VDD, VSS | | Supply, 1.08 to 1.32 V, and ground |

Bit b of a word is stored in physical column 4b + A[1:0], so each sense amplifier sits under its own four columns.

## Normal operation

CE, WE, TRIM_EN, A and D pass through latches that are transparent while CLK is low and the dummy wordline is low. They close at the rising edge of CLK and open again only after the accessed row has closed, so the inputs of the next cycle can be applied 0.3 ns after the rising edge. Setup and hold are to the rising edge.

In a read, the rising edge releases the precharge, the decoder raises one wordline, and the replica column discharges its bitline through three replica cells. When the replica bitline crosses the detector's threshold, SAE rises, the read mux turns off and every wordline ends. The slices resolve and their SR latches drive Q. Precharge returns once CLK and the dummy wordline are both low.

In a write, SAE is suppressed and Q holds the last read. The write drivers pull the selected bitlines low, and the wordline ends when CLK falls, so a write has about half a cycle.

## Trim mode

With TRIM_EN high, the wordlines stay low and the array precharge stays on, so both inputs of each slice sit at the precharge level. The replica path still runs, so SAE fires with read timing and each cycle is a strobe whose Q bit is the sign of the slice's offset at the applied code.

The trim procedure is:

1. Hold `rst_n` of `trim_ctrl` low, then release it. Its `code` outputs carry the fuse value.
2. Connect `code[23:0]` to TRIM[23:0], `trim_en` to TRIM_EN and Q[3:0] to `sense[3:0]`, and clock `trim_ctrl` with CLK.
3. Pulse `start` for one cycle. `trim_ctrl` raises `trim_en` on the next falling edge and drops the first strobe.
4. Seven strobes at magnitude zero give each slice's sign by majority.
5. Five magnitude bits are then decided, most significant first, each by a majority of seven strobes. A trial bit is kept while the slice still decides as its sign did.
6. `done` rises 44 falling edges after `start`, `trim_en` falls, and `code` holds the four found codes.
7. Program the fuses from `code`. After the next reset `code` carries the fuse value.

RESULTS
