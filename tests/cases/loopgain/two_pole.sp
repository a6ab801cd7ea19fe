two_pole: loop gain of a two-pole loop broken between OUT and its feedback capacitor

CIN in 0 1p
XLOOP in out fb two_pole

VZ fb out dc 0 ac 0
IZ 0 fb dc 0 ac 0
