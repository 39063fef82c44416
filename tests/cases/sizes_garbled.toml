# deliberately garbled: a key without a value and an unclosed table
[design
i0_ua =
