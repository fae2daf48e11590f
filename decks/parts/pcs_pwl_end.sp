  alter @vnfi_${pin}[pwl] = [ $$&pw ]
  alter @vnhi_${pin}[pwl] = [ $$&pw ]
