* regulator, extracted by Magic
