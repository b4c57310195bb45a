# ----------------------------------------------------------------------------
# iip2_known.toml    Known-answer runs of the second-order bench
# ----------------------------------------------------------------------------

# Not a sign-off configuration: signoff sim runs these decks on the
# schematic view (--schematic), which is symmetric, with one IF return made
# unequal from outside the core.

include = "signoff/rakora.toml"

[[bench]]
name = "iip2_return_high"
deck = "tests/cases/iip2_return_high.sp"

[[bench]]
name = "iip2_return_half"
deck = "tests/cases/iip2_return_half.sp"
