* The cells of bench stress
* sh_core, extracted by Magic
