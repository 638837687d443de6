# pfet_01v8 W=0.42 L=20 stops the slow corner

The start-up pull-ups of the bias cell were first drawn as pfet_01v8 W=0.42 L=20. Every trim_dc run at ss_cold then ended with "Fatal: Pclm is not positive" for that device. In the kit's bin for L from 8 to 20 um and W from 0.42 to 0.55 um, the length, width and product terms of pclm nearly cancel at this size, and the slow corner's shifts take it below zero.

We drew the pull-ups at L=10, where pclm stays positive at every corner. A one-device operating point at ss, tt and ff, at -40 and 125 C, was run for each candidate size before the change.
