* OTA model for the logic bench
* The model bench's values at tt, Vref 0.55 V, which are also the model file's defaults.
.model misfold_ota misfold_ota_model
+ gm=0.964e-3 vlin=0.0913 fp2=91.7e6
+ ro=2.58e6 vk=0.744 cout=199e-15
+ gmcm=0.398e-3 islew=51.7e-6
+ tstep=0.213e-3
+ vlo=0.255 vhead=0.355 gclamp=0.608e-3 vramp=0.255
