* OTA model for the logic bench
* The model bench's values at tt, Vref 0.55 V, which are also the model file's defaults.
.model misfold_ota misfold_ota_model
+ cin=5.25e-13
+ gm=0.000964 vlin=0.0913 fp2=1e+08
+ ro=2.58e+06 vk=0.744 cout=1.99e-13
+ gmcm=0.000398 islew=5.17e-05
+ tstep=0.000213
+ vlo=0.255 vhead=0.355 gclamp=0.000608 vramp=0.255
