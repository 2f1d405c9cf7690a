# Bias: start-up pull-up outside its model bin

## Seen

benches/bias.sp ran at tt and ff_1v89_m40c but aborted at ss_1v71_125c before the first time point. The log reports a fatal BSIM4 parameter check (Pclm negative) for the start-up pull-up, a pfet_01v8 of 0.42/20 um.

## Cause

At the slow corner the kit's parameter set for that width and length bin gives a negative Pclm, which ngspice rejects.

## Fix

The pull-up is now 0.42/8 um, and benches/bias.sp runs at all three corners. Note that a long, narrow pfet_01v8 is worth checking at every corner before it is used elsewhere.
