`include "dco.va"
`include "ilfd.va"
`include "chain.va"
`include "tdc.va"
