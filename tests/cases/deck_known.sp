Deck parameters: a hand-made test input
.param fin=2meg low=1.0 high=1.4 first=1n
.param period={1/fin} edge={ 0.3e-9 / 0.8 }
.param width={(45/100)*period-edge} late=2.5u
* .param commented=1
.csparam stop=3
.param self={self+1} unknown={nothing*2} bad=12x3 pico=7p
