# Logic synthesis for the power estimate

The power bench synthesises the logic with Yosys on the kit's typical RVT Liberty and simulates the netlist in Icarus with the platform's cell Verilog. Two steps of that script failed at first.

Without the Liberty cells loaded into the design, `check -assert` reported 57 problems after mapping. Every output of the top (lock, band, fine, cfg_rdata) was "used but has no driver", because the mapped flip-flops and gates were cells of unknown type whose port directions Yosys could not see. The script now reads each Liberty file with `read_liberty -lib` before the RTL, so the cells are known blackboxes and the check runs on real drivers.

`splitnets -ports` split the top's vector ports into single bits, and the testbench, which binds `tdc_q`, `band`, `fine` and the configuration bus by name, no longer elaborated. The script now splits internal nets only (`splitnets`), and the netlist keeps the RTL's port vectors. OpenSTA reads the vectors as they are.

With both fixes, in bench power at tt_0p70v_25c, the gate-level netlist followed the model twin on every one of 1,057 reference edges from reset through band search to lock, with no mismatch in band, fine units, lock or presc_en (twin parameters of the typical corner's model bench fit, schematic). Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for three specify paths of the sequential cells. The run has no timing, so the message is harmless.
