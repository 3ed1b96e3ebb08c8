prism-tap datasheet
===================

No datasheet yet: the last one was written from the CI run at commit e3920da, before the
floorplan, and its figures are withdrawn. ``make datasheet`` (``tools/datasheet.py``) writes it
again from a full sign-off run of this design.
