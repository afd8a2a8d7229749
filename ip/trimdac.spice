* ----------------------------------------------------------------------------
* trimdac.spice  6-bit offset-trim current-steering DAC
* ----------------------------------------------------------------------------

.subckt trimdac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH TA TB VBN VDD VSS

* ----------------------------------------------------------------------------
* Unit reference
* ----------------------------------------------------------------------------

* Every unit is four VBN fingers' 20 uA over 16 and over 49, each ratio one
* of like devices, so the step I x R follows the resistors of its path.

* Four VBN finger copies, each cascoded so that its drain sits near the VBN
* diode's level instead of following VDD, which at l=1u moves the current by
* several %. One copy alone left a 4.4% sigma on the full scale, four 1.9%.
XMNA0     na      VBN     VSS     VSS  sg13_lv_nmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA1     na      VBN     VSS     VSS  sg13_lv_nmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA2     na      VBN     VSS     VSS  sg13_lv_nmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA3     na      VBN     VSS     VSS  sg13_lv_nmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNAC0    pa      vca     na      VSS  sg13_lv_nmos w=4u l=0.5u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNAC1    pa      vca     na      VSS  sg13_lv_nmos w=4u l=0.5u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNAC2    pa      vca     na      VSS  sg13_lv_nmos w=4u l=0.5u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNAC3    pa      vca     na      VSS  sg13_lv_nmos w=4u l=0.5u       as=1.36p ad=1.36p ps=8.68u pd=8.68u

* divide by 16, pMOS fingers of 32 um2 for matching
XMPA0     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA1     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA2     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA3     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA4     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA5     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA6     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA7     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA8     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA9     pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA10    pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA11    pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA12    pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA13    pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA14    pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPA15    pa      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPC      nb      pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u

* turn into pref, long nMOS in strong inversion for matching
XMND      nb      nb      VSS     VSS  sg13_lv_nmos w=2u l=16u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP      pref    nb      VSS     VSS  sg13_lv_nmos w=2u l=16u        as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode bias, from one more pMOS finger
XMBP      vca     pa      VDD     VDD  sg13_lv_pmos w=8u l=4u         as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMBN      vca     vca     vcb     VSS  sg13_lv_nmos w=1u l=2u         as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBM      vcb     vcb     VSS     VSS  sg13_lv_nmos w=1u l=2u         as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The chain also holds a state with no current, in which vca sits at VSS
* and the cascode is off. A weak always-on pull-up on vca leaves it.
XMBSa     vca     VSS     bs      VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMBSb     bs      VSS     VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* Forty-nine unit stacks keep pref's current above 1 uA, so the unit gates
* on pref charge within the start-up time. The odd count fills the array.
XMRP0a    pref    pref    rp0     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP0b    rp0     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP1a    pref    pref    rp1     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP1b    rp1     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP2a    pref    pref    rp2     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP2b    rp2     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP3a    pref    pref    rp3     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP3b    rp3     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP4a    pref    pref    rp4     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP4b    rp4     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP5a    pref    pref    rp5     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP5b    rp5     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP6a    pref    pref    rp6     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP6b    rp6     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP7a    pref    pref    rp7     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP7b    rp7     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP8a    pref    pref    rp8     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP8b    rp8     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP9a    pref    pref    rp9     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP9b    rp9     pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP10a   pref    pref    rp10    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP10b   rp10    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP11a   pref    pref    rp11    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP11b   rp11    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP12a   pref    pref    rp12    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP12b   rp12    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP13a   pref    pref    rp13    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP13b   rp13    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP14a   pref    pref    rp14    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP14b   rp14    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP15a   pref    pref    rp15    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP15b   rp15    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP16a   pref    pref    rp16    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP16b   rp16    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP17a   pref    pref    rp17    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP17b   rp17    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP18a   pref    pref    rp18    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP18b   rp18    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP19a   pref    pref    rp19    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP19b   rp19    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP20a   pref    pref    rp20    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP20b   rp20    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP21a   pref    pref    rp21    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP21b   rp21    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP22a   pref    pref    rp22    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP22b   rp22    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP23a   pref    pref    rp23    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP23b   rp23    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP24a   pref    pref    rp24    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP24b   rp24    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP25a   pref    pref    rp25    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP25b   rp25    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP26a   pref    pref    rp26    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP26b   rp26    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP27a   pref    pref    rp27    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP27b   rp27    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP28a   pref    pref    rp28    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP28b   rp28    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP29a   pref    pref    rp29    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP29b   rp29    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP30a   pref    pref    rp30    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP30b   rp30    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP31a   pref    pref    rp31    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP31b   rp31    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP32a   pref    pref    rp32    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP32b   rp32    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP33a   pref    pref    rp33    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP33b   rp33    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP34a   pref    pref    rp34    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP34b   rp34    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP35a   pref    pref    rp35    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP35b   rp35    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP36a   pref    pref    rp36    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP36b   rp36    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP37a   pref    pref    rp37    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP37b   rp37    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP38a   pref    pref    rp38    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP38b   rp38    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP39a   pref    pref    rp39    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP39b   rp39    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP40a   pref    pref    rp40    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP40b   rp40    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP41a   pref    pref    rp41    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP41b   rp41    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP42a   pref    pref    rp42    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP42b   rp42    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP43a   pref    pref    rp43    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP43b   rp43    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP44a   pref    pref    rp44    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP44b   rp44    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP45a   pref    pref    rp45    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP45b   rp45    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP46a   pref    pref    rp46    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP46b   rp46    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP47a   pref    pref    rp47    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP47b   rp47    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP48a   pref    pref    rp48    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP48b   rp48    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------

XMIN5     trimb5  TRIM5   VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP5     trimb5  TRIM5   VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN4     trimb4  TRIM4   VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP4     trimb4  TRIM4   VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN3     trimb3  TRIM3   VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP3     trimb3  TRIM3   VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN2     trimb2  TRIM2   VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2     trimb2  TRIM2   VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN1     trimb1  TRIM1   VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1     trimb1  TRIM1   VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN0     trimb0  TRIM0   VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP0     trimb0  TRIM0   VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMINS     searchb SEARCH  VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIPS     searchb SEARCH  VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

* The units source current, so a set bit steers its current into TA and
* raises V(TA) - V(TB). The switches are pMOS because nMOS ones lose their
* drive with TA at 0.6 V and VDD at 1.08 V.
XMSA5     bit5    trimb5  TA      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSB5     bit5    TRIM5   TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSA4     bit4    trimb4  TA      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSB4     bit4    TRIM4   TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSA3     bit3    trimb3  TA      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSB3     bit3    TRIM3   TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSA2     bit2    trimb2  TA      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSB2     bit2    TRIM2   TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSA1     bit1    trimb1  TA      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSB1     bit1    TRIM1   TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSA0     bit0    trimb0  TA      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSB0     bit0    TRIM0   TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Rounding cell, two half units. One always feeds TB, the other moves from TA
* to TB while SEARCH is high, which lowers V(TA) - V(TB) by half an LSB and
* leaves the split even once the search is over.
XMSHB     half0   VSS     TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSHA     half1   SEARCH  TA      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSHS     half1   searchb TB      VDD  sg13_lv_pmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ----------------------------------------------------------------------------
* Unit sources
* ----------------------------------------------------------------------------

* pMOS units keep their saturation when SO, and with it TA, swings down by
* 0.3 V, so their channel charge does not load TA during recovery.
* bit 5
XMU5_0a   bit5    pref    u5_0    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_0b   u5_0    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_1a   bit5    pref    u5_1    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_1b   u5_1    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_2a   bit5    pref    u5_2    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_2b   u5_2    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_3a   bit5    pref    u5_3    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_3b   u5_3    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_4a   bit5    pref    u5_4    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_4b   u5_4    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_5a   bit5    pref    u5_5    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_5b   u5_5    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_6a   bit5    pref    u5_6    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_6b   u5_6    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_7a   bit5    pref    u5_7    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_7b   u5_7    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_8a   bit5    pref    u5_8    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_8b   u5_8    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_9a   bit5    pref    u5_9    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_9b   u5_9    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_10a  bit5    pref    u5_10   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_10b  u5_10   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_11a  bit5    pref    u5_11   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_11b  u5_11   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_12a  bit5    pref    u5_12   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_12b  u5_12   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_13a  bit5    pref    u5_13   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_13b  u5_13   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_14a  bit5    pref    u5_14   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_14b  u5_14   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_15a  bit5    pref    u5_15   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_15b  u5_15   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_16a  bit5    pref    u5_16   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_16b  u5_16   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_17a  bit5    pref    u5_17   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_17b  u5_17   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_18a  bit5    pref    u5_18   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_18b  u5_18   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_19a  bit5    pref    u5_19   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_19b  u5_19   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_20a  bit5    pref    u5_20   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_20b  u5_20   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_21a  bit5    pref    u5_21   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_21b  u5_21   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_22a  bit5    pref    u5_22   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_22b  u5_22   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_23a  bit5    pref    u5_23   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_23b  u5_23   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_24a  bit5    pref    u5_24   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_24b  u5_24   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_25a  bit5    pref    u5_25   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_25b  u5_25   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_26a  bit5    pref    u5_26   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_26b  u5_26   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_27a  bit5    pref    u5_27   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_27b  u5_27   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_28a  bit5    pref    u5_28   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_28b  u5_28   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_29a  bit5    pref    u5_29   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_29b  u5_29   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_30a  bit5    pref    u5_30   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_30b  u5_30   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_31a  bit5    pref    u5_31   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU5_31b  u5_31   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* bit 4
XMU4_0a   bit4    pref    u4_0    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_0b   u4_0    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_1a   bit4    pref    u4_1    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_1b   u4_1    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_2a   bit4    pref    u4_2    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_2b   u4_2    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_3a   bit4    pref    u4_3    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_3b   u4_3    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_4a   bit4    pref    u4_4    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_4b   u4_4    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_5a   bit4    pref    u4_5    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_5b   u4_5    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_6a   bit4    pref    u4_6    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_6b   u4_6    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_7a   bit4    pref    u4_7    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_7b   u4_7    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_8a   bit4    pref    u4_8    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_8b   u4_8    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_9a   bit4    pref    u4_9    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_9b   u4_9    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_10a  bit4    pref    u4_10   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_10b  u4_10   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_11a  bit4    pref    u4_11   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_11b  u4_11   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_12a  bit4    pref    u4_12   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_12b  u4_12   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_13a  bit4    pref    u4_13   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_13b  u4_13   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_14a  bit4    pref    u4_14   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_14b  u4_14   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_15a  bit4    pref    u4_15   VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU4_15b  u4_15   pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* bit 3
XMU3_0a   bit3    pref    u3_0    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_0b   u3_0    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_1a   bit3    pref    u3_1    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_1b   u3_1    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_2a   bit3    pref    u3_2    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_2b   u3_2    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_3a   bit3    pref    u3_3    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_3b   u3_3    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_4a   bit3    pref    u3_4    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_4b   u3_4    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_5a   bit3    pref    u3_5    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_5b   u3_5    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_6a   bit3    pref    u3_6    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_6b   u3_6    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_7a   bit3    pref    u3_7    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU3_7b   u3_7    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* bit 2
XMU2_0a   bit2    pref    u2_0    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU2_0b   u2_0    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU2_1a   bit2    pref    u2_1    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU2_1b   u2_1    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU2_2a   bit2    pref    u2_2    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU2_2b   u2_2    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU2_3a   bit2    pref    u2_3    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU2_3b   u2_3    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* bit 1
XMU1_0a   bit1    pref    u1_0    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU1_0b   u1_0    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU1_1a   bit1    pref    u1_1    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU1_1b   u1_1    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* bit 0
XMU0_0a   bit0    pref    u0_0    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMU0_0b   u0_0    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

* half units, four devices in series
XMH0_0    half0   pref    h0_1    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMH0_1    h0_1    pref    h0_2    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMH0_2    h0_2    pref    h0_3    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMH0_3    h0_3    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMH1_0    half1   pref    h1_1    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMH1_1    h1_1    pref    h1_2    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMH1_2    h1_2    pref    h1_3    VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMH1_3    h1_3    pref    VDD     VDD  sg13_lv_pmos w=0.4u l=25u      as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends trimdac
