# Alternating-input bench cases

set alternate_test 1
source [file join $root scripts alternate_post.tcl]
unset alternate_test

check failed_count_known_answer {
    # conversion 3 of four moved by 6 mV from its repeat, conversion 4 sits
    # 60 mV low, conversion 2 40 mV high (inside the bound)
    set residues {0.100 -0.100 0.101 -0.100 0.107 -0.100}
    set modes {0.70 0.74 0.70 0.64}
    near [failed_count $residues $modes 0.70 4e-3 50e-3] 2 0
}

check failed_count_either_sign {
    near [failed_count {0.1 -0.1 0.105 -0.1} {0.70 0.70} 0.70 4e-3 50e-3] 1 0
    near [failed_count {0.1 -0.1 0.095 -0.1} {0.70 0.70} 0.70 4e-3 50e-3] 1 0
    near [failed_count {0.1 -0.1 0.1 -0.105} {0.70 0.70} 0.70 4e-3 50e-3] 1 0
    near [failed_count {0.1 -0.1 0.1 -0.1} {0.76 0.64} 0.70 4e-3 50e-3] 2 0
    near [failed_count {0.1 -0.1 0.1 -0.1} {0.64 0.76} 0.70 4e-3 50e-3] 2 0
}

check failed_count_compares_same_input {
    # alternating residues that repeat exactly two conversions apart pass,
    # whereas comparing neighbours would fail all of them
    near [failed_count {0.1 -0.1 0.1 -0.1 0.1 -0.1} {0.7 0.7 0.7 0.7} 0.70 4e-3 50e-3] 0 0
}

check failed_count_bounds_not_swapped {
    # 40 mV of common mode passes the 50 mV bound, 10 mV of residue step does not
    near [failed_count {0.1 -0.1 0.1} {0.74} 0.70 4e-3 50e-3] 0 0
    near [failed_count {0.1 -0.1 0.11} {0.70} 0.70 4e-3 50e-3] 1 0
}

check failed_count_garbled_fails {
    fails {failed_count {0.1 -0.1 x} {0.7} 0.70 4e-3 50e-3} "*no number*"
    fails {failed_count {0.1 -0.1 0.1} {0.7 0.7} 0.70 4e-3 50e-3} "*residues and*"
    fails {failed_count {} {} 0.70 4e-3 50e-3} "*residues and*"
}
