* lugmix_core extracted netlist stand-in
