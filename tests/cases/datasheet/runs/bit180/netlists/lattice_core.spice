* lattice_core, extracted by Magic
