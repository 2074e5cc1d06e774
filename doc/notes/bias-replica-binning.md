# vcmb replica missed the OTA's sink voltage by up to 75 mV

## What failed

The first vcmb replica in the bias block was a half OTA at one sixteenth or one seventy-fourth of the OTA's widths, with single narrow devices (a 1.6 um tail, a 1 um sink). With a DC-only common-mode path holding the outputs at 0.9 V, the OTA needed a vcmfb 51 mV below vcmb at tt, 56 mV at ss_hot and 75 mV at ss_cold (scratch netlists, ideal 20 uA). Through the SC CMFB that error would move the output common mode by the same amount.

## Cause

The SKY130 models select their bin by the total width of an instance, not by the finger width. A replica of one narrow finger falls into a different width bin than the many-finger OTA device it copies. A direct check at ss showed one 2.5 um finger carrying 16% less current per finger than the same finger inside a 16-finger device, while three fingers (7.5 um in all) agreed within 0.6%.

## Fix

The replica is now one eighth of an OTA half, and each replica device is exactly two fingers of the OTA device it copies, so its total width is 7.2 um or more and it shares the OTA device's bin. The sink fingers were set to 3.6 um for this reason. In the ota testbench the remaining difference (cmfb_offset_mv, the vcmfb that the OTA needs less vcmb) is 1.1 mV at tt, -0.9 mV at ss_cold, -0.4 mV at ss_hot and 3.2 mV at ff_hot.
