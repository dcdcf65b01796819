* stim_channel: one stimulator channel, the analog top. A parent only: bias, core, shorting switch
* and six level shifters. Logic inputs at VDDL levels, active high; RANGE=1 selects the 100 uA range.
* Hand-written.
.include stim_bias.spice
.include stim_core.spice
.include stim_short.spice
.include stim_lvlshift.spice
.subckt stim_channel VDDH VDDL VSS VIN IBIAS RANGE PCH PREF NCH NREF SHORT CH REF
xbias VDDH VSS IBIAS VBP VCP VCN stim_bias
* the loop closes here: INN joined to SENSE (R3)
xcore VDDH VSS VIN SENSE SENSE VBP VCP VCN RNG RNGB PCHB PREFB NCHH NREFH CH REF stim_core
xshort VDDH CH REF SHB stim_short
* level shifters: P switches and shorting take the complement (their pMOS gates are on when low)
xls_rng VDDH VDDL VSS RANGE RNG RNGB stim_lvlshift
xls_pch VDDH VDDL VSS PCH PCHH PCHB stim_lvlshift
xls_pref VDDH VDDL VSS PREF PREFH PREFB stim_lvlshift
xls_nch VDDH VDDL VSS NCH NCHH NCHB stim_lvlshift
xls_nref VDDH VDDL VSS NREF NREFH NREFB stim_lvlshift
xls_sh VDDH VDDL VSS SHORT SHH SHB stim_lvlshift
.ends stim_channel
