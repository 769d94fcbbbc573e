# Icarus: a continuous assign through a function that reads module variables

## Cause

A continuous assign that called a function whose body read module-level variables, rather than its arguments, was not evaluated again in Icarus when those variables changed, so one logic bench run gave results of stale values. Yosys and the flow evaluate the same code as intended, so only the simulation was wrong.

## Fix

Every value that such a function uses is passed to it as an argument.
