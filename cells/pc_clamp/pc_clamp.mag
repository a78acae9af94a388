magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -944 1000 8344 9344
rect -1000 56 8344 1000
rect -1000 -1000 1000 56
rect 2050 -900 5350 56
<< nwell >>
rect 118 1118 7282 8282
<< nmos >>
rect 3209 500 3222 700
rect 3260 500 3273 700
rect 3311 500 3324 700
rect 3362 500 3375 700
rect 3413 500 3426 700
rect 3464 500 3477 700
rect 3515 500 3528 700
rect 3566 500 3579 700
rect 3617 500 3630 700
rect 3668 500 3681 700
rect 3719 500 3732 700
rect 3770 500 3783 700
rect 3821 500 3834 700
rect 3872 500 3885 700
rect 3923 500 3936 700
rect 3974 500 3987 700
rect 4025 500 4038 700
rect 4076 500 4089 700
rect 4127 500 4140 700
rect 4178 500 4191 700
<< ndiff >>
rect 3175 693 3209 700
rect 3175 677 3182 693
rect 3198 677 3209 693
rect 3175 659 3209 677
rect 3175 643 3182 659
rect 3198 643 3209 659
rect 3175 625 3209 643
rect 3175 609 3182 625
rect 3198 609 3209 625
rect 3175 591 3209 609
rect 3175 575 3182 591
rect 3198 575 3209 591
rect 3175 557 3209 575
rect 3175 541 3182 557
rect 3198 541 3209 557
rect 3175 523 3209 541
rect 3175 507 3182 523
rect 3198 507 3209 523
rect 3175 500 3209 507
rect 3222 693 3260 700
rect 3222 677 3233 693
rect 3249 677 3260 693
rect 3222 659 3260 677
rect 3222 643 3233 659
rect 3249 643 3260 659
rect 3222 625 3260 643
rect 3222 609 3233 625
rect 3249 609 3260 625
rect 3222 591 3260 609
rect 3222 575 3233 591
rect 3249 575 3260 591
rect 3222 557 3260 575
rect 3222 541 3233 557
rect 3249 541 3260 557
rect 3222 523 3260 541
rect 3222 507 3233 523
rect 3249 507 3260 523
rect 3222 500 3260 507
rect 3273 693 3311 700
rect 3273 677 3284 693
rect 3300 677 3311 693
rect 3273 659 3311 677
rect 3273 643 3284 659
rect 3300 643 3311 659
rect 3273 625 3311 643
rect 3273 609 3284 625
rect 3300 609 3311 625
rect 3273 591 3311 609
rect 3273 575 3284 591
rect 3300 575 3311 591
rect 3273 557 3311 575
rect 3273 541 3284 557
rect 3300 541 3311 557
rect 3273 523 3311 541
rect 3273 507 3284 523
rect 3300 507 3311 523
rect 3273 500 3311 507
rect 3324 693 3362 700
rect 3324 677 3335 693
rect 3351 677 3362 693
rect 3324 659 3362 677
rect 3324 643 3335 659
rect 3351 643 3362 659
rect 3324 625 3362 643
rect 3324 609 3335 625
rect 3351 609 3362 625
rect 3324 591 3362 609
rect 3324 575 3335 591
rect 3351 575 3362 591
rect 3324 557 3362 575
rect 3324 541 3335 557
rect 3351 541 3362 557
rect 3324 523 3362 541
rect 3324 507 3335 523
rect 3351 507 3362 523
rect 3324 500 3362 507
rect 3375 693 3413 700
rect 3375 677 3386 693
rect 3402 677 3413 693
rect 3375 659 3413 677
rect 3375 643 3386 659
rect 3402 643 3413 659
rect 3375 625 3413 643
rect 3375 609 3386 625
rect 3402 609 3413 625
rect 3375 591 3413 609
rect 3375 575 3386 591
rect 3402 575 3413 591
rect 3375 557 3413 575
rect 3375 541 3386 557
rect 3402 541 3413 557
rect 3375 523 3413 541
rect 3375 507 3386 523
rect 3402 507 3413 523
rect 3375 500 3413 507
rect 3426 693 3464 700
rect 3426 677 3437 693
rect 3453 677 3464 693
rect 3426 659 3464 677
rect 3426 643 3437 659
rect 3453 643 3464 659
rect 3426 625 3464 643
rect 3426 609 3437 625
rect 3453 609 3464 625
rect 3426 591 3464 609
rect 3426 575 3437 591
rect 3453 575 3464 591
rect 3426 557 3464 575
rect 3426 541 3437 557
rect 3453 541 3464 557
rect 3426 523 3464 541
rect 3426 507 3437 523
rect 3453 507 3464 523
rect 3426 500 3464 507
rect 3477 693 3515 700
rect 3477 677 3488 693
rect 3504 677 3515 693
rect 3477 659 3515 677
rect 3477 643 3488 659
rect 3504 643 3515 659
rect 3477 625 3515 643
rect 3477 609 3488 625
rect 3504 609 3515 625
rect 3477 591 3515 609
rect 3477 575 3488 591
rect 3504 575 3515 591
rect 3477 557 3515 575
rect 3477 541 3488 557
rect 3504 541 3515 557
rect 3477 523 3515 541
rect 3477 507 3488 523
rect 3504 507 3515 523
rect 3477 500 3515 507
rect 3528 693 3566 700
rect 3528 677 3539 693
rect 3555 677 3566 693
rect 3528 659 3566 677
rect 3528 643 3539 659
rect 3555 643 3566 659
rect 3528 625 3566 643
rect 3528 609 3539 625
rect 3555 609 3566 625
rect 3528 591 3566 609
rect 3528 575 3539 591
rect 3555 575 3566 591
rect 3528 557 3566 575
rect 3528 541 3539 557
rect 3555 541 3566 557
rect 3528 523 3566 541
rect 3528 507 3539 523
rect 3555 507 3566 523
rect 3528 500 3566 507
rect 3579 693 3617 700
rect 3579 677 3590 693
rect 3606 677 3617 693
rect 3579 659 3617 677
rect 3579 643 3590 659
rect 3606 643 3617 659
rect 3579 625 3617 643
rect 3579 609 3590 625
rect 3606 609 3617 625
rect 3579 591 3617 609
rect 3579 575 3590 591
rect 3606 575 3617 591
rect 3579 557 3617 575
rect 3579 541 3590 557
rect 3606 541 3617 557
rect 3579 523 3617 541
rect 3579 507 3590 523
rect 3606 507 3617 523
rect 3579 500 3617 507
rect 3630 693 3668 700
rect 3630 677 3641 693
rect 3657 677 3668 693
rect 3630 659 3668 677
rect 3630 643 3641 659
rect 3657 643 3668 659
rect 3630 625 3668 643
rect 3630 609 3641 625
rect 3657 609 3668 625
rect 3630 591 3668 609
rect 3630 575 3641 591
rect 3657 575 3668 591
rect 3630 557 3668 575
rect 3630 541 3641 557
rect 3657 541 3668 557
rect 3630 523 3668 541
rect 3630 507 3641 523
rect 3657 507 3668 523
rect 3630 500 3668 507
rect 3681 693 3719 700
rect 3681 677 3692 693
rect 3708 677 3719 693
rect 3681 659 3719 677
rect 3681 643 3692 659
rect 3708 643 3719 659
rect 3681 625 3719 643
rect 3681 609 3692 625
rect 3708 609 3719 625
rect 3681 591 3719 609
rect 3681 575 3692 591
rect 3708 575 3719 591
rect 3681 557 3719 575
rect 3681 541 3692 557
rect 3708 541 3719 557
rect 3681 523 3719 541
rect 3681 507 3692 523
rect 3708 507 3719 523
rect 3681 500 3719 507
rect 3732 693 3770 700
rect 3732 677 3743 693
rect 3759 677 3770 693
rect 3732 659 3770 677
rect 3732 643 3743 659
rect 3759 643 3770 659
rect 3732 625 3770 643
rect 3732 609 3743 625
rect 3759 609 3770 625
rect 3732 591 3770 609
rect 3732 575 3743 591
rect 3759 575 3770 591
rect 3732 557 3770 575
rect 3732 541 3743 557
rect 3759 541 3770 557
rect 3732 523 3770 541
rect 3732 507 3743 523
rect 3759 507 3770 523
rect 3732 500 3770 507
rect 3783 693 3821 700
rect 3783 677 3794 693
rect 3810 677 3821 693
rect 3783 659 3821 677
rect 3783 643 3794 659
rect 3810 643 3821 659
rect 3783 625 3821 643
rect 3783 609 3794 625
rect 3810 609 3821 625
rect 3783 591 3821 609
rect 3783 575 3794 591
rect 3810 575 3821 591
rect 3783 557 3821 575
rect 3783 541 3794 557
rect 3810 541 3821 557
rect 3783 523 3821 541
rect 3783 507 3794 523
rect 3810 507 3821 523
rect 3783 500 3821 507
rect 3834 693 3872 700
rect 3834 677 3845 693
rect 3861 677 3872 693
rect 3834 659 3872 677
rect 3834 643 3845 659
rect 3861 643 3872 659
rect 3834 625 3872 643
rect 3834 609 3845 625
rect 3861 609 3872 625
rect 3834 591 3872 609
rect 3834 575 3845 591
rect 3861 575 3872 591
rect 3834 557 3872 575
rect 3834 541 3845 557
rect 3861 541 3872 557
rect 3834 523 3872 541
rect 3834 507 3845 523
rect 3861 507 3872 523
rect 3834 500 3872 507
rect 3885 693 3923 700
rect 3885 677 3896 693
rect 3912 677 3923 693
rect 3885 659 3923 677
rect 3885 643 3896 659
rect 3912 643 3923 659
rect 3885 625 3923 643
rect 3885 609 3896 625
rect 3912 609 3923 625
rect 3885 591 3923 609
rect 3885 575 3896 591
rect 3912 575 3923 591
rect 3885 557 3923 575
rect 3885 541 3896 557
rect 3912 541 3923 557
rect 3885 523 3923 541
rect 3885 507 3896 523
rect 3912 507 3923 523
rect 3885 500 3923 507
rect 3936 693 3974 700
rect 3936 677 3947 693
rect 3963 677 3974 693
rect 3936 659 3974 677
rect 3936 643 3947 659
rect 3963 643 3974 659
rect 3936 625 3974 643
rect 3936 609 3947 625
rect 3963 609 3974 625
rect 3936 591 3974 609
rect 3936 575 3947 591
rect 3963 575 3974 591
rect 3936 557 3974 575
rect 3936 541 3947 557
rect 3963 541 3974 557
rect 3936 523 3974 541
rect 3936 507 3947 523
rect 3963 507 3974 523
rect 3936 500 3974 507
rect 3987 693 4025 700
rect 3987 677 3998 693
rect 4014 677 4025 693
rect 3987 659 4025 677
rect 3987 643 3998 659
rect 4014 643 4025 659
rect 3987 625 4025 643
rect 3987 609 3998 625
rect 4014 609 4025 625
rect 3987 591 4025 609
rect 3987 575 3998 591
rect 4014 575 4025 591
rect 3987 557 4025 575
rect 3987 541 3998 557
rect 4014 541 4025 557
rect 3987 523 4025 541
rect 3987 507 3998 523
rect 4014 507 4025 523
rect 3987 500 4025 507
rect 4038 693 4076 700
rect 4038 677 4049 693
rect 4065 677 4076 693
rect 4038 659 4076 677
rect 4038 643 4049 659
rect 4065 643 4076 659
rect 4038 625 4076 643
rect 4038 609 4049 625
rect 4065 609 4076 625
rect 4038 591 4076 609
rect 4038 575 4049 591
rect 4065 575 4076 591
rect 4038 557 4076 575
rect 4038 541 4049 557
rect 4065 541 4076 557
rect 4038 523 4076 541
rect 4038 507 4049 523
rect 4065 507 4076 523
rect 4038 500 4076 507
rect 4089 693 4127 700
rect 4089 677 4100 693
rect 4116 677 4127 693
rect 4089 659 4127 677
rect 4089 643 4100 659
rect 4116 643 4127 659
rect 4089 625 4127 643
rect 4089 609 4100 625
rect 4116 609 4127 625
rect 4089 591 4127 609
rect 4089 575 4100 591
rect 4116 575 4127 591
rect 4089 557 4127 575
rect 4089 541 4100 557
rect 4116 541 4127 557
rect 4089 523 4127 541
rect 4089 507 4100 523
rect 4116 507 4127 523
rect 4089 500 4127 507
rect 4140 693 4178 700
rect 4140 677 4151 693
rect 4167 677 4178 693
rect 4140 659 4178 677
rect 4140 643 4151 659
rect 4167 643 4178 659
rect 4140 625 4178 643
rect 4140 609 4151 625
rect 4167 609 4178 625
rect 4140 591 4178 609
rect 4140 575 4151 591
rect 4167 575 4178 591
rect 4140 557 4178 575
rect 4140 541 4151 557
rect 4167 541 4178 557
rect 4140 523 4178 541
rect 4140 507 4151 523
rect 4167 507 4178 523
rect 4140 500 4178 507
rect 4191 693 4225 700
rect 4191 677 4202 693
rect 4218 677 4225 693
rect 4191 659 4225 677
rect 4191 643 4202 659
rect 4218 643 4225 659
rect 4191 625 4225 643
rect 4191 609 4202 625
rect 4218 609 4225 625
rect 4191 591 4225 609
rect 4191 575 4202 591
rect 4218 575 4225 591
rect 4191 557 4225 575
rect 4191 541 4202 557
rect 4218 541 4225 557
rect 4191 523 4225 541
rect 4191 507 4202 523
rect 4218 507 4225 523
rect 4191 500 4225 507
<< ndiffc >>
rect 3182 677 3198 693
rect 3182 643 3198 659
rect 3182 609 3198 625
rect 3182 575 3198 591
rect 3182 541 3198 557
rect 3182 507 3198 523
rect 3233 677 3249 693
rect 3233 643 3249 659
rect 3233 609 3249 625
rect 3233 575 3249 591
rect 3233 541 3249 557
rect 3233 507 3249 523
rect 3284 677 3300 693
rect 3284 643 3300 659
rect 3284 609 3300 625
rect 3284 575 3300 591
rect 3284 541 3300 557
rect 3284 507 3300 523
rect 3335 677 3351 693
rect 3335 643 3351 659
rect 3335 609 3351 625
rect 3335 575 3351 591
rect 3335 541 3351 557
rect 3335 507 3351 523
rect 3386 677 3402 693
rect 3386 643 3402 659
rect 3386 609 3402 625
rect 3386 575 3402 591
rect 3386 541 3402 557
rect 3386 507 3402 523
rect 3437 677 3453 693
rect 3437 643 3453 659
rect 3437 609 3453 625
rect 3437 575 3453 591
rect 3437 541 3453 557
rect 3437 507 3453 523
rect 3488 677 3504 693
rect 3488 643 3504 659
rect 3488 609 3504 625
rect 3488 575 3504 591
rect 3488 541 3504 557
rect 3488 507 3504 523
rect 3539 677 3555 693
rect 3539 643 3555 659
rect 3539 609 3555 625
rect 3539 575 3555 591
rect 3539 541 3555 557
rect 3539 507 3555 523
rect 3590 677 3606 693
rect 3590 643 3606 659
rect 3590 609 3606 625
rect 3590 575 3606 591
rect 3590 541 3606 557
rect 3590 507 3606 523
rect 3641 677 3657 693
rect 3641 643 3657 659
rect 3641 609 3657 625
rect 3641 575 3657 591
rect 3641 541 3657 557
rect 3641 507 3657 523
rect 3692 677 3708 693
rect 3692 643 3708 659
rect 3692 609 3708 625
rect 3692 575 3708 591
rect 3692 541 3708 557
rect 3692 507 3708 523
rect 3743 677 3759 693
rect 3743 643 3759 659
rect 3743 609 3759 625
rect 3743 575 3759 591
rect 3743 541 3759 557
rect 3743 507 3759 523
rect 3794 677 3810 693
rect 3794 643 3810 659
rect 3794 609 3810 625
rect 3794 575 3810 591
rect 3794 541 3810 557
rect 3794 507 3810 523
rect 3845 677 3861 693
rect 3845 643 3861 659
rect 3845 609 3861 625
rect 3845 575 3861 591
rect 3845 541 3861 557
rect 3845 507 3861 523
rect 3896 677 3912 693
rect 3896 643 3912 659
rect 3896 609 3912 625
rect 3896 575 3912 591
rect 3896 541 3912 557
rect 3896 507 3912 523
rect 3947 677 3963 693
rect 3947 643 3963 659
rect 3947 609 3963 625
rect 3947 575 3963 591
rect 3947 541 3963 557
rect 3947 507 3963 523
rect 3998 677 4014 693
rect 3998 643 4014 659
rect 3998 609 4014 625
rect 3998 575 4014 591
rect 3998 541 4014 557
rect 3998 507 4014 523
rect 4049 677 4065 693
rect 4049 643 4065 659
rect 4049 609 4065 625
rect 4049 575 4065 591
rect 4049 541 4065 557
rect 4049 507 4065 523
rect 4100 677 4116 693
rect 4100 643 4116 659
rect 4100 609 4116 625
rect 4100 575 4116 591
rect 4100 541 4116 557
rect 4100 507 4116 523
rect 4151 677 4167 693
rect 4151 643 4167 659
rect 4151 609 4167 625
rect 4151 575 4167 591
rect 4151 541 4167 557
rect 4151 507 4167 523
rect 4202 677 4218 693
rect 4202 643 4218 659
rect 4202 609 4218 625
rect 4202 575 4218 591
rect 4202 541 4218 557
rect 4202 507 4218 523
<< psubdiff >>
rect 3050 208 4350 240
rect 3050 192 3070 208
rect 3086 192 3106 208
rect 3122 192 3142 208
rect 3158 192 3178 208
rect 3194 192 3214 208
rect 3230 192 3250 208
rect 3266 192 3286 208
rect 3302 192 3322 208
rect 3338 192 3358 208
rect 3374 192 3394 208
rect 3410 192 3430 208
rect 3446 192 3466 208
rect 3482 192 3502 208
rect 3518 192 3538 208
rect 3554 192 3574 208
rect 3590 192 3610 208
rect 3626 192 3646 208
rect 3662 192 3682 208
rect 3698 192 3718 208
rect 3734 192 3754 208
rect 3770 192 3790 208
rect 3806 192 3826 208
rect 3842 192 3862 208
rect 3878 192 3898 208
rect 3914 192 3934 208
rect 3950 192 3970 208
rect 3986 192 4006 208
rect 4022 192 4042 208
rect 4058 192 4078 208
rect 4094 192 4114 208
rect 4130 192 4150 208
rect 4166 192 4186 208
rect 4202 192 4222 208
rect 4238 192 4258 208
rect 4274 192 4294 208
rect 4310 192 4350 208
rect 3050 160 4350 192
<< nsubdiff >>
rect 149 8244 7251 8251
rect 149 8228 195 8244
rect 7205 8228 7251 8244
rect 149 8221 7251 8228
rect 149 8205 179 8221
rect 149 1195 156 8205
rect 172 1195 179 8205
rect 7221 8205 7251 8221
rect 149 1179 179 1195
rect 7221 1195 7228 8205
rect 7244 1195 7251 8205
rect 7221 1179 7251 1195
rect 149 1172 7251 1179
rect 149 1156 195 1172
rect 7205 1156 7251 1172
rect 149 1149 7251 1156
<< psubdiffcont >>
rect 3070 192 3086 208
rect 3106 192 3122 208
rect 3142 192 3158 208
rect 3178 192 3194 208
rect 3214 192 3230 208
rect 3250 192 3266 208
rect 3286 192 3302 208
rect 3322 192 3338 208
rect 3358 192 3374 208
rect 3394 192 3410 208
rect 3430 192 3446 208
rect 3466 192 3482 208
rect 3502 192 3518 208
rect 3538 192 3554 208
rect 3574 192 3590 208
rect 3610 192 3626 208
rect 3646 192 3662 208
rect 3682 192 3698 208
rect 3718 192 3734 208
rect 3754 192 3770 208
rect 3790 192 3806 208
rect 3826 192 3842 208
rect 3862 192 3878 208
rect 3898 192 3914 208
rect 3934 192 3950 208
rect 3970 192 3986 208
rect 4006 192 4022 208
rect 4042 192 4058 208
rect 4078 192 4094 208
rect 4114 192 4130 208
rect 4150 192 4166 208
rect 4186 192 4202 208
rect 4222 192 4238 208
rect 4258 192 4274 208
rect 4294 192 4310 208
<< nsubdiffcont >>
rect 195 8228 7205 8244
rect 156 1195 172 8205
rect 7228 1195 7244 8205
rect 195 1156 7205 1172
<< poly >>
rect 3209 700 3222 718
rect 3260 700 3273 718
rect 3311 700 3324 718
rect 3362 700 3375 718
rect 3413 700 3426 718
rect 3464 700 3477 718
rect 3515 700 3528 718
rect 3566 700 3579 718
rect 3617 700 3630 718
rect 3668 700 3681 718
rect 3719 700 3732 718
rect 3770 700 3783 718
rect 3821 700 3834 718
rect 3872 700 3885 718
rect 3923 700 3936 718
rect 3974 700 3987 718
rect 4025 700 4038 718
rect 4076 700 4089 718
rect 4127 700 4140 718
rect 4178 700 4191 718
rect 3088 446 3118 453
rect 3088 430 3095 446
rect 3111 445 3118 446
rect 3209 445 3222 500
rect 3260 445 3273 500
rect 3311 445 3324 500
rect 3362 445 3375 500
rect 3413 445 3426 500
rect 3464 445 3477 500
rect 3515 445 3528 500
rect 3566 445 3579 500
rect 3617 445 3630 500
rect 3668 445 3681 500
rect 3719 445 3732 500
rect 3770 445 3783 500
rect 3821 445 3834 500
rect 3872 445 3885 500
rect 3923 445 3936 500
rect 3974 445 3987 500
rect 4025 445 4038 500
rect 4076 445 4089 500
rect 4127 445 4140 500
rect 4178 445 4191 500
rect 3111 430 4200 445
rect 3088 429 4200 430
rect 3088 423 3118 429
<< polycont >>
rect 3095 430 3111 446
<< pdiode >>
rect 200 8138 7200 8200
rect 200 1262 262 8138
rect 2450 1262 2610 8138
rect 4790 1262 4950 8138
rect 7138 1262 7200 8138
rect 200 1200 7200 1262
<< pdiodecont >>
rect 262 1262 2450 8138
rect 2610 1262 4790 8138
rect 4950 1262 7138 8138
<< metal1 >>
rect 56 8324 7344 8344
rect 56 8264 200 8324
rect 7200 8264 7344 8324
rect 56 8244 7344 8264
rect 56 8228 195 8244
rect 7205 8228 7344 8244
rect 56 8205 172 8228
rect 56 1195 156 8205
rect 7228 8205 7344 8228
rect 232 8138 2480 8168
rect 232 1262 262 8138
rect 2450 1262 2480 8138
rect 232 1232 2480 1262
rect 2580 8138 4820 8168
rect 2580 1262 2610 8138
rect 4790 1262 4820 8138
rect 2580 1232 4820 1262
rect 4920 8138 7168 8168
rect 4920 1262 4950 8138
rect 7138 1262 7168 8138
rect 4920 1232 7168 1262
rect 56 1172 172 1195
rect 7244 1195 7344 8205
rect 7228 1172 7344 1195
rect 56 1156 195 1172
rect 7205 1156 7344 1172
rect 56 1056 7344 1156
rect 3175 930 4225 950
rect 3175 770 3195 930
rect 4205 770 4225 930
rect 3175 750 4225 770
rect 3182 693 3198 698
rect 3182 659 3198 677
rect 3182 625 3198 643
rect 3182 591 3198 609
rect 3182 557 3198 575
rect 3182 523 3198 541
rect 3090 446 3116 452
rect 3090 430 3095 446
rect 3111 430 3116 446
rect 3090 300 3116 430
rect 3182 300 3198 507
rect 3233 693 3249 750
rect 3233 659 3249 677
rect 3233 625 3249 643
rect 3233 591 3249 609
rect 3233 557 3249 575
rect 3233 523 3249 541
rect 3233 502 3249 507
rect 3284 693 3300 698
rect 3284 659 3300 677
rect 3284 625 3300 643
rect 3284 591 3300 609
rect 3284 557 3300 575
rect 3284 523 3300 541
rect 3284 300 3300 507
rect 3335 693 3351 750
rect 3335 659 3351 677
rect 3335 625 3351 643
rect 3335 591 3351 609
rect 3335 557 3351 575
rect 3335 523 3351 541
rect 3335 502 3351 507
rect 3386 693 3402 698
rect 3386 659 3402 677
rect 3386 625 3402 643
rect 3386 591 3402 609
rect 3386 557 3402 575
rect 3386 523 3402 541
rect 3386 300 3402 507
rect 3437 693 3453 750
rect 3437 659 3453 677
rect 3437 625 3453 643
rect 3437 591 3453 609
rect 3437 557 3453 575
rect 3437 523 3453 541
rect 3437 502 3453 507
rect 3488 693 3504 698
rect 3488 659 3504 677
rect 3488 625 3504 643
rect 3488 591 3504 609
rect 3488 557 3504 575
rect 3488 523 3504 541
rect 3488 300 3504 507
rect 3539 693 3555 750
rect 3539 659 3555 677
rect 3539 625 3555 643
rect 3539 591 3555 609
rect 3539 557 3555 575
rect 3539 523 3555 541
rect 3539 502 3555 507
rect 3590 693 3606 698
rect 3590 659 3606 677
rect 3590 625 3606 643
rect 3590 591 3606 609
rect 3590 557 3606 575
rect 3590 523 3606 541
rect 3590 300 3606 507
rect 3641 693 3657 750
rect 3641 659 3657 677
rect 3641 625 3657 643
rect 3641 591 3657 609
rect 3641 557 3657 575
rect 3641 523 3657 541
rect 3641 502 3657 507
rect 3692 693 3708 698
rect 3692 659 3708 677
rect 3692 625 3708 643
rect 3692 591 3708 609
rect 3692 557 3708 575
rect 3692 523 3708 541
rect 3692 300 3708 507
rect 3743 693 3759 750
rect 3743 659 3759 677
rect 3743 625 3759 643
rect 3743 591 3759 609
rect 3743 557 3759 575
rect 3743 523 3759 541
rect 3743 502 3759 507
rect 3794 693 3810 698
rect 3794 659 3810 677
rect 3794 625 3810 643
rect 3794 591 3810 609
rect 3794 557 3810 575
rect 3794 523 3810 541
rect 3794 300 3810 507
rect 3845 693 3861 750
rect 3845 659 3861 677
rect 3845 625 3861 643
rect 3845 591 3861 609
rect 3845 557 3861 575
rect 3845 523 3861 541
rect 3845 502 3861 507
rect 3896 693 3912 698
rect 3896 659 3912 677
rect 3896 625 3912 643
rect 3896 591 3912 609
rect 3896 557 3912 575
rect 3896 523 3912 541
rect 3896 300 3912 507
rect 3947 693 3963 750
rect 3947 659 3963 677
rect 3947 625 3963 643
rect 3947 591 3963 609
rect 3947 557 3963 575
rect 3947 523 3963 541
rect 3947 502 3963 507
rect 3998 693 4014 698
rect 3998 659 4014 677
rect 3998 625 4014 643
rect 3998 591 4014 609
rect 3998 557 4014 575
rect 3998 523 4014 541
rect 3998 300 4014 507
rect 4049 693 4065 750
rect 4049 659 4065 677
rect 4049 625 4065 643
rect 4049 591 4065 609
rect 4049 557 4065 575
rect 4049 523 4065 541
rect 4049 502 4065 507
rect 4100 693 4116 698
rect 4100 659 4116 677
rect 4100 625 4116 643
rect 4100 591 4116 609
rect 4100 557 4116 575
rect 4100 523 4116 541
rect 4100 300 4116 507
rect 4151 693 4167 750
rect 4151 659 4167 677
rect 4151 625 4167 643
rect 4151 591 4167 609
rect 4151 557 4167 575
rect 4151 523 4167 541
rect 4151 502 4167 507
rect 4202 693 4218 698
rect 4202 659 4218 677
rect 4202 625 4218 643
rect 4202 591 4218 609
rect 4202 557 4218 575
rect 4202 523 4218 541
rect 4202 300 4218 507
rect 3050 280 4350 300
rect 3050 120 3070 280
rect 4330 120 4350 280
rect 3050 100 4350 120
<< via1 >>
rect 200 8264 7200 8324
rect 262 1600 2450 7800
rect 2610 1600 4790 7800
rect 4950 1600 7138 7800
rect 3195 770 4205 930
rect 3070 208 4330 280
rect 3070 192 3086 208
rect 3086 192 3106 208
rect 3106 192 3122 208
rect 3122 192 3142 208
rect 3142 192 3158 208
rect 3158 192 3178 208
rect 3178 192 3194 208
rect 3194 192 3214 208
rect 3214 192 3230 208
rect 3230 192 3250 208
rect 3250 192 3266 208
rect 3266 192 3286 208
rect 3286 192 3302 208
rect 3302 192 3322 208
rect 3322 192 3338 208
rect 3338 192 3358 208
rect 3358 192 3374 208
rect 3374 192 3394 208
rect 3394 192 3410 208
rect 3410 192 3430 208
rect 3430 192 3446 208
rect 3446 192 3466 208
rect 3466 192 3482 208
rect 3482 192 3502 208
rect 3502 192 3518 208
rect 3518 192 3538 208
rect 3538 192 3554 208
rect 3554 192 3574 208
rect 3574 192 3590 208
rect 3590 192 3610 208
rect 3610 192 3626 208
rect 3626 192 3646 208
rect 3646 192 3662 208
rect 3662 192 3682 208
rect 3682 192 3698 208
rect 3698 192 3718 208
rect 3718 192 3734 208
rect 3734 192 3754 208
rect 3754 192 3770 208
rect 3770 192 3790 208
rect 3790 192 3806 208
rect 3806 192 3826 208
rect 3826 192 3842 208
rect 3842 192 3862 208
rect 3862 192 3878 208
rect 3878 192 3898 208
rect 3898 192 3914 208
rect 3914 192 3934 208
rect 3934 192 3950 208
rect 3950 192 3970 208
rect 3970 192 3986 208
rect 3986 192 4006 208
rect 4006 192 4022 208
rect 4022 192 4042 208
rect 4042 192 4058 208
rect 4058 192 4078 208
rect 4078 192 4094 208
rect 4094 192 4114 208
rect 4114 192 4130 208
rect 4130 192 4150 208
rect 4150 192 4166 208
rect 4166 192 4186 208
rect 4186 192 4202 208
rect 4202 192 4222 208
rect 4222 192 4238 208
rect 4238 192 4258 208
rect 4258 192 4274 208
rect 4274 192 4294 208
rect 4294 192 4310 208
rect 4310 192 4330 208
rect 3070 120 4330 192
<< metal2 >>
rect 56 8324 7344 8344
rect 56 8264 200 8324
rect 7200 8264 7344 8324
rect 56 8244 7344 8264
rect 232 7800 2480 8000
rect 232 1600 262 7800
rect 2450 1600 2480 7800
rect 232 1560 2480 1600
rect 2580 7800 4820 8000
rect 2580 1600 2610 7800
rect 4790 1600 4820 7800
rect 2580 1560 4820 1600
rect 4920 7800 7168 8000
rect 4920 1600 4950 7800
rect 7138 1600 7168 7800
rect 4920 1560 7168 1600
rect 232 1400 7168 1560
rect 3175 930 4225 1400
rect 3175 770 3195 930
rect 4205 770 4225 930
rect 3175 750 4225 770
rect 3050 280 4350 300
rect 3050 120 3070 280
rect 4330 120 4350 280
rect 3050 100 4350 120
<< labels >>
rlabel metal2 2580 1400 4820 8000 0 PC
port 1 nsew signal bidirectional
rlabel metal2 56 8244 7344 8344 0 VDD
port 2 nsew power bidirectional
rlabel metal2 3050 100 4350 300 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 7400 8400
string LEFclass BLOCK
<< end >>
