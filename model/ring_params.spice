* ==============================================================================
* ring_params.spice            Ring tuning law and injection strength
* ==============================================================================
* Planned law of the wire-loaded schematic at the typical corner: 32 bands
* from 1.6 to 4.0 GHz and a fine range of 14% over the 11-bit code.
*
*      parameter       value     unit
.param ring_fbase   = 1.6e9    $ Hz, band 0 at mid fine code
.param ring_kb1     = 77.4e6   $ Hz a band
.param ring_kb2     = 0        $ Hz a band squared
.param ring_kf1     = 0.14     $ fraction of f over the fine code
.param ring_kf2     = 0        $ fraction of f, square term
.param ring_beta    = 0.7      $ phase error taken out by one injection
