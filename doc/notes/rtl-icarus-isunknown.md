# Testbench: $isunknown on a wide concatenation

The core reset testbench checks that no output of the core is unknown after reset.

## Failure

With Icarus Verilog 13.0, `$isunknown({band, fine, fine_word, gear})` returned 1 after 5 ns in reset, although each of the four outputs was known when checked on its own. Every concatenation of the core's outputs wider than 32 bits read as unknown (even `{band, 32'h1fff}`), while a 19-bit one read correctly. A small testbench with plain wires of the same widths did not show the fault, so the cause inside Icarus is not known.

## Fix

The testbench reduces the concatenation with XOR and compares the result with `1'bx` (`(^{...}) === 1'bx`), which gives the right answer. Use that form in Icarus testbenches for vectors wider than 32 bits.
