* ottgmc AC drive for the four-mode responses

* input at vcm, 250 ohm a side, AC drive for the response
esigp sigp osp vcm 0 1
vsigp osp 0 dc 0 ac 0.5
esign sign osn vcm 0 1
vsign osn 0 dc 0 ac -0.5
rsigp sigp inp 250
rsign sign inn 250

* Every node gets 1 Tohm to ground so that the AC operating points converge. The shunt also lands on
* each MOS model's internal gate node, so at 100 Mohm the hundred gates on vcm drew 0.7 uA from its
* divider, vcm fell by 52 mV and the 20 MHz edge by 9%. At 1 Tohm they draw under a nanoamp.
.option rshunt=1e12
