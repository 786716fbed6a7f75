* lugmix_dac schematic stand-in
