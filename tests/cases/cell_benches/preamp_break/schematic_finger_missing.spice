* ============================================================================
* schematic_finger_missing.spice  one pair device with one finger
* ============================================================================
.SUBCKT PREAMP VX OP ON AZ BIAS_EN VDDA VSSA
XMPD1  CS    CS   CS   CS   SG13_LV_PMOS W=8U L=0.25U NG=2
XMPA1  OP    VX   CS   CS   SG13_LV_PMOS W=8U L=0.25U NG=2     $ pair
XMPB1  ON    HOLD CS   CS   SG13_LV_PMOS W=8U L=0.25U NG=2
XMPA2  OP    VX   CS   CS   SG13_LV_PMOS NG=1
+      W=4U L=0.25U
XSA1   VX    AZS  MIDA VSSA SG13_HV_NMOS W=2U L=0.45U          $ switch on the top plate
.ENDS PREAMP
