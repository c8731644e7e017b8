# Loop filter: arithmetic shift lost in a conditional

The frequency gear integrates the difference of consecutive TDC codes, shifted right by `frequency_shift`, into the fine word. In its first version the update was written as `difference_valid ? -(difference_scaled >>> frequency_shift) : '0`.

## Failure

In the wrap test at the slow corner (tests/rtl/frequency_wrap_tb.sv, Icarus) the fine word fell to 0 on the first negative difference and stayed there, and the loop never locked. A difference of -1 gave an update of -255.5 fine units instead of +0.5.

## Cause

The unsized literal `'0` is unsigned, so the whole conditional expression was evaluated as unsigned. The `>>>` then shifted in zeros, and a small negative difference became a large positive number before the negation.

## Fix

The update is now written as an `if` statement with the shift on its own, so the expression stays signed. When you write signed fixed-point arithmetic, keep every operand of a conditional signed, or avoid the conditional operator. The wrap test covers this case from first codes 20 and 2.
