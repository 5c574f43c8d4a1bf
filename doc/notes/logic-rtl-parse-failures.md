# Register and sequencer ports that did not parse

Verilator stopped on the first sequencer and register file with a syntax error at an output named `medium`, because medium is a charge strength keyword of Verilog. The outputs are now coarse_code and medium_code in the sequencer and coarse_preset and medium_preset in the register file.

Verilator then accepted blare_logic, but Icarus refused it, because a wire was used in an instance connection above its declaration. Icarus needs every signal declared before its first use, so integral_fine is now declared with the other sequencer signals. `make lint` and the cocotb benches under Icarus both run on every change to rtl/, which is how each was found.
