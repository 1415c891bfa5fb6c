# Logic levels and two's complement codes

# bit_of
case bit_of.high {
    expect_equal [dahcorr::bit_of 1.19 1.2] 1
    expect_equal [dahcorr::bit_of 0.97 1.2] 1
    expect_equal [dahcorr::bit_of 1.25 1.2] 1
}

case bit_of.low {
    expect_equal [dahcorr::bit_of 0.001 1.2] 0
    expect_equal [dahcorr::bit_of 0.23 1.2] 0
    expect_equal [dahcorr::bit_of -0.01 1.2] 0
}

case bit_of.supply_scales_levels {
    # 0.9 V is high on 1.08 V and between the levels on 1.32 V
    expect_equal [dahcorr::bit_of 0.9 1.08] 1
    expect_error {dahcorr::bit_of 0.9 1.32} "*neither high nor low*"
    expect_equal [dahcorr::bit_of 0.25 1.32] 0
    expect_error {dahcorr::bit_of 0.25 1.08} "*neither high nor low*"
}

case bit_of.between_levels {
    expect_error {dahcorr::bit_of 0.6 1.2} "*neither high nor low*"
    expect_error {dahcorr::bit_of 0.95 1.2} "*neither high nor low*"
    expect_error {dahcorr::bit_of 0.25 1.2} "*neither high nor low*"
}

case bit_of.not_a_number {
    expect_error {dahcorr::bit_of abc 1.2} "*not a number*"
    expect_error {dahcorr::bit_of "" 1.2} "*not a number*"
    expect_error {dahcorr::bit_of NaN 1.2} "*not a number*"
    expect_error {dahcorr::bit_of 0x1 1.2} "*not a number*"
    expect_error {dahcorr::bit_of 1.1 high} "*not a number*"
}

case bit_of.bad_supply {
    expect_error {dahcorr::bit_of 0.1 0} "*not positive*"
    expect_error {dahcorr::bit_of 0.1 -1.2} "*not positive*"
}

# code_of
case code_of.extremes {
    expect_equal [dahcorr::code_of {1 0 0 0 0 0 0 0 0 0}] -512
    expect_equal [dahcorr::code_of {0 1 1 1 1 1 1 1 1 1}] 511
    expect_equal [dahcorr::code_of {1 1 1 1 1 1 1 1 1 1}] -1
    expect_equal [dahcorr::code_of {0 0 0 0 0 0 0 0 0 0}] 0
}

case code_of.bit_order {
    # MSB first: a reversed order would read 1 as -512
    expect_equal [dahcorr::code_of {0 0 0 0 0 0 0 0 0 1}] 1
    expect_equal [dahcorr::code_of {0 1 0 0 0 0 0 0 0 0}] 256
    expect_equal [dahcorr::code_of {1 1 1 1 1 1 1 1 1 0}] -2
    expect_equal [dahcorr::code_of {0 0 1 1 1 0 0 1 1 1}] 231
    expect_equal [dahcorr::code_of {1 1 0 0 0 1 1 0 0 1}] -231
}

case code_of.wrong_count {
    expect_error {dahcorr::code_of {1 0 0 0 0 0 0 0 0}} "*not ten bits*"
    expect_error {dahcorr::code_of {1 0 0 0 0 0 0 0 0 0 0}} "*not ten bits*"
    expect_error {dahcorr::code_of {}} "*not ten bits*"
}

case code_of.not_a_bit {
    expect_error {dahcorr::code_of {1 0 0 0 2 0 0 0 0 0}} "*not a bit*"
    expect_error {dahcorr::code_of {1 0 0 0 x 0 0 0 0 0}} "*not a bit*"
    expect_error {dahcorr::code_of {1 0 0 0 1.0 0 0 0 0 0}} "*not a bit*"
}
