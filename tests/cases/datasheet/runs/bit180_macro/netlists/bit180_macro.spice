* bit180_macro, extracted by Magic
